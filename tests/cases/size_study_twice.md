<!-- chosen ratio 4 ropt 60.013 wn 0.460 worst_inl 0.4000 worst_dnl 0.0500 -->
<!-- chosen ratio 5 ropt 60.013 wn 0.460 worst_inl 0.3000 worst_dnl 0.0500 -->

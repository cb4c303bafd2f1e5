<!-- chosen ratio 4 ropt sixty wn 0.460 worst_inl 0.4000 worst_dnl 0.0500 -->

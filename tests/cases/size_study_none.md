# PMOS ratio study without its chosen line

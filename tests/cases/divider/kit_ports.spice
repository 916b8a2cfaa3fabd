* kit_ports.spice   port order of the kit flip-flop, no devices
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
R1 Q VSS 1e9
.ends

* tspc_ports.spice   port order of the TSPC divider, no devices
.subckt erdiv_tspc_div2_1 VSS VDD CLK Q
R1 Q VSS 1e9
.ends

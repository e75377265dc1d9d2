* extracted-style bank: capacitors flat in the bank, upper-case names
.subckt sh_bank amp vref bus refbus trk0 trk0_b vdd vss
X2 h1 vss cap_cmim l=25.8u w=25.8u
X8 h0 vss cap_cmim l=25.8u w=25.8u
X21 vss vss cap_cmim l=25.8u w=25.8u
X28 hr vss cap_cmim
+ l=25.8u w=25.8u
X36 h2 vss cap_cmim l=25.8u w=25.8u
X39 h3 vss cap_cmim l=25.8u w=25.8u
X40 h3 bus vdd vdd sg13_hv_pmos w=4u l=0.45u
.ends

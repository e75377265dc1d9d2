* a bank whose hold node h1 carries two capacitors
.subckt sh_bank amp vref bus
X1 h0 vss cap_cmim l=25.8u w=25.8u
X2 h1 vss cap_cmim l=25.8u w=25.8u
X3 h1 vss cap_cmim l=25.8u w=25.8u
X4 h2 vss cap_cmim l=25.8u w=25.8u
X5 h3 vss cap_cmim l=25.8u w=25.8u
X6 hr vss cap_cmim l=25.8u w=25.8u
.ends

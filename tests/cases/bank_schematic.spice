* schematic-style bank: each capacitor inside a cell subcircuit
.subckt sh_cell src hold trk trk_b vdd vss
xsn     src   trk    hold  vss  sg13_hv_nmos  w=2u   l=0.45u
xch     hold  vss    cap_cmim  w=25.8u  l=25.8u
.ends sh_cell
.subckt sh_bank amp vref bus refbus trk0 trk0_b vdd vss
xc0     amp   h0  trk0  trk0_b  vdd  vss  sh_cell
xc1     amp   h1  trk0  trk0_b  vdd  vss  sh_cell
xc2     amp   h2  trk0  trk0_b  vdd  vss  sh_cell
xc3     amp   h3  trk0  trk0_b  vdd  vss  sh_cell
xcr     vref  hr  trk0  trk0_b  vdd  vss  sh_cell
.ends sh_bank

* hg_segment: clocks, samplers and pair, latch

.subckt hg_segment VDD VSS VIN PHA PHB PHL LEN VBN D
xclk VDD VSS PHA PHB PHL LEN ga gb gab gbb lck hg_segclk
xsample VDD VSS VIN ga gb gab gbb VBN outp outn hg_sample
xlatch VDD VSS outp outn lck LEN D hg_latch

* estimated wiring
cwp outp VSS 3f
cwn outn VSS 3f

* samplers' n-well on VIN, about 3.5 x 3.4 um around both samplers and the tap, to the substrate
dwell VSS VIN sky130_fd_pr__model__parasitic__diode_ps2nw area=12 pj=14
.ends hg_segment

* hg_segment: clocks, samplers and pair, latch

.subckt hg_segment VDD VSS VIN PHA PHB PHL LEN VBN D
xclk VDD VSS PHA PHB PHL LEN ga gb gab gbb lck hg_segclk
xsample VDD VSS VIN ga gb gab gbb VBN outp outn hg_sample
xlatch VDD VSS outp outn lck LEN D hg_latch

* estimated wiring of the pair outputs, for simulations of this schematic; the drawn
* segment replaces it
cwp outp VSS 3f
cwn outn VSS 3f
.ends hg_segment

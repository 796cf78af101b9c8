* hg_rx: the channel

.subckt hg_rx VDD VSS VIN VREF IREF PH0 PH1 PH2 PH3 PH4 PDB HOLD PRE ACQ LEN D0 D1 D2 D3 D4
xbias VDD VSS IREF PDB vbn_pair vbn_ota hg_bias
xclkin VDD VSS PH0 PH1 PH2 PH3 PH4 PDB phb0 phb1 phb2 phb3 phb4 hg_clkin

* segment k takes phases k, k+1 and k+2
xcore VDD VSS VIN phb0 phb1 phb2 LEN vbn_pair D0 VREF vg HOLD hg_core
xseg1 VDD VSS VIN phb1 phb2 phb3 LEN vbn_pair D1 hg_segment
xseg2 VDD VSS VIN phb2 phb3 phb4 LEN vbn_pair D2 hg_segment
xseg3 VDD VSS VIN phb3 phb4 phb0 LEN vbn_pair D3 hg_segment
xseg4 VDD VSS VIN phb4 phb0 phb1 LEN vbn_pair D4 hg_segment

* servo
xfilter VDD VIN vf VREF HOLD ACQ VSS hg_filter
xota VDD VSS vf VREF vg vbn_ota PDB hg_ota
xcomp VDD VIN vg vc VREF PRE ACQ PDB VSS hg_comp

* the samplers' n-well of each segment on VIN, 6.7 x 1.75 um round both samplers and
* their tap, to the substrate: Magic extracts only the well's area capacitance, so the
* junction's sidewall (17 um of edge) stands here for all five segments
dwell0 VSS VIN sky130_fd_pr__model__parasitic__diode_ps2nw area=0 pj=17
dwell1 VSS VIN sky130_fd_pr__model__parasitic__diode_ps2nw area=0 pj=17
dwell2 VSS VIN sky130_fd_pr__model__parasitic__diode_ps2nw area=0 pj=17
dwell3 VSS VIN sky130_fd_pr__model__parasitic__diode_ps2nw area=0 pj=17
dwell4 VSS VIN sky130_fd_pr__model__parasitic__diode_ps2nw area=0 pj=17

* estimated wiring
cwin VIN VSS 20f
cwg vg VSS 10f
cw0 phb0 VSS 15f
cw1 phb1 VSS 15f
cw2 phb2 VSS 15f
cw3 phb3 VSS 15f
cw4 phb4 VSS 15f
.ends hg_rx

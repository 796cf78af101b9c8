* hg_core: the drawn core, input node and segment 0

.subckt hg_core VDD VSS VIN PHA PHB PHL LEN VBN D VREF VG HOLD
xnode VDD VIN VREF VG HOLD VSS hg_node
xseg VDD VSS VIN PHA PHB PHL LEN VBN D hg_segment
.ends hg_core

* area and edge multipliers of the kit's substrate to n-well junction at its typical corner;
* the models that signoff loads carry neither the junction nor these multipliers
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 0.98286
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 0.98954

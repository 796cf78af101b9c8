Written by `make offset-split` from runs of the extracted segment on commit b3fdd39. Rerun it rather than editing this file.

# Offset sigma by device group

The offset bench (benches/offset.sp) runs through `signoff sim` with 30 fixed-seed mismatch samples at each corner. The sign-off deck, with the segment extracted from its drawing, ran once at tt, and every run here takes copies of it, so that changes to the tree during the runs stay out of the figures.

A copy of the deck divides the devices among subcircuits, one for each group, and each subcircuit sets the kit's mismatch_factor to 1 where its group is on and to 0 elsewhere. Every device still draws its random numbers and the division is the same in every copy, so each group has the draws of the all-on row. These are not the sign-off run's draws, since the division changes the order in which the devices draw. The undivided copy keeps that order, and it read the sign-off run sample by sample at tt. With every group off, each sample reads the nominal offset.

The rest of the segment is its clock gates, tail, cascodes, loads and common-source capacitor, with the drawing's shorted dummies. Outside the segment are the input node, the bias, the clock inputs, the bench's reference mirror and the output buffer. Without mismatch the bench reads 3.375 mV at tt and 3.625 mV at ss_hot, and its search resolves the offset to 0.25 mV. The last row of each corner adds each sample's shift from the nominal offset over the six groups, which gives the all-on figures where the shifts add linearly. The runs took 1.2 CPU hours.

| group | corner | sigma, mV | mean, mV | samples |
|---|---|---|---|---|
| pair MPA, MPB | tt | 3.76 | 2.89 | 30 |
| samplers MSA, MSB | tt | 0.95 | 3.36 | 30 |
| dummies MDA, MDB | tt | 0.94 | 3.32 | 30 |
| latch (hg_latch) | tt | 0.93 | 3.22 | 30 |
| rest of the segment | tt | 0.99 | 3.33 | 30 |
| outside the segment | tt | 0.09 | 3.36 | 30 |
| all on | tt | 4.02 | 2.72 | 30 |
| all on, sign-off order | tt | 5.41 | 2.77 | 30 |
| root-sum-square of the groups | tt | 4.22 | - | - |
| groups' shifts summed by sample | tt | 4.05 | 2.60 | 30 |
| pair MPA, MPB | ss_hot | 3.89 | 3.26 | 30 |
| samplers MSA, MSB | ss_hot | 0.85 | 3.59 | 30 |
| dummies MDA, MDB | ss_hot | 0.95 | 3.55 | 30 |
| latch (hg_latch) | ss_hot | 0.72 | 3.48 | 30 |
| rest of the segment | ss_hot | 1.09 | 3.70 | 30 |
| outside the segment | ss_hot | 0.16 | 3.62 | 30 |
| all on | ss_hot | 4.18 | 3.12 | 30 |
| all on, sign-off order | ss_hot | 5.66 | 3.15 | 30 |
| root-sum-square of the groups | ss_hot | 4.30 | - | - |
| groups' shifts summed by sample | ss_hot | 4.20 | 3.08 | 30 |

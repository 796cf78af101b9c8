* the latch's input pair at the start of its integration: LCK high, inputs at the pair's common
* mode and both outputs held at VDD; the difference of the outputs' currents is the output
vdd vdd 0 {vdd}
vlen len 0 {vdd}
vlck lck 0 {vdd}
vinp inp 0 dc 0 ac 1
vinn inn 0 dc 0
xlatch vdd 0 inp inn lck len d hg_latch
cload d 0 2f
vhp xlatch.outp 0 {vdd}
vhm xlatch.outm 0 {vdd}
hdiff diff 0 poly(2) vhp vhm 0 1 -1
rdiff diff 0 1k

.control
set num_threads=1
* the runner defines vcm after .control
alter vinp dc = $&vcm
alter vinn dc = $&vcm
save all
noise v(diff) vinp dec 20 1e3 1e11
setplot noise1
wrdata latch_noise.dat inoise_spectrum
setplot noise2
let latch_inoise_uv = 1e6 * inoise_total
print latch_inoise_uv
.endc
.end

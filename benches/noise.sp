noise: sampler gate and output buffer reading cap set 0

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vhigh one 0 {vddd}
vlow zero 0 0
vref vcm_src 0 0.55
rvcm vcm_src vcm 10

* nbias from a 20 uA diode
ibias vdda nbias 20u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dacs on set 1 held in reset, set 0 read out
xcaps dac dac dac dac one zero one zero zero zero zero one c0p c0n c1p c1n vcm vddd 0 pingpong
rdac dac vcm 1k noisy=0
xread c0p c0n c1p c1n one zero zero one gp gn vcm vddd 0 sampler
xbuffer gp gn outp outn nbias vdda 0 output_buffer
cadcp outp 0 1p
cadcn outn 0 1p

* cap set 0 held by noiseless resistors, so its own kT/C stays out of this figure
vhold hold 0 0.55
rholdp hold c0p 1g noisy=0
rholdn hold c0n 1g noisy=0

* differential test current into the cap set
iacp 0 c0p dc 0 ac 1
iacn 0 c0n dc 0 ac -1

.control
set num_threads=1
op
let vsg = v(outp) - v(gp)
let idd = -i(vdda) - 20e-6
echo "follower_vsg = $&vsg"
let buffer_idd_ua = 1e6 * idd
echo "buffer_idd_ua = $&buffer_idd_ua"

ac dec 10 1k 1meg
let gain = mag(v(outp, outn) / v(c0p, c0n))
let follower_gain = gain[0]
echo "follower_gain = $&follower_gain"

* held node capacitance per side, from the differential impedance at the top frequency
let zset = mag(v(c0p, c0n))
let top = length(zset) - 1
let set_capacitance_pf = 1e12 * 2 / (2 * pi * frequency[top] * zset[top])
echo "set_capacitance_pf = $&set_capacitance_pf"

noise v(outp, outn) iacp dec 20 1k 10g
setplot noise2
let buffer_noise_uv = 1e6 * onoise_total
echo "buffer_noise_uv = $&buffer_noise_uv"
.endc
.end

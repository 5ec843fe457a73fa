* whole scanner in one window run: clock, tone, tap writes, two settled windows (one from each
* cap set) or four (both sets at the tone's first phase, then both 90 degrees on), and both cap
* sets' resets while running
* included by becora/window.py after the kit header, the cells, the top level, the run's
* times (tstop, tpower_from), its port waveforms (writes.spice) and its generator (tone.spice)

* supplies
vsupa vdda 0 {vdd}
vsupd vddd 0 {vddd}

* 400 MHz clock from a 50 ohm generator, 0.9 V common mode, 400 mVpp differential, with the
* duty cycle and 10-90 % edge time (duty, tedge) of the run
.param trise={tedge/0.8}
vclkp clkp_src 0 pulse(0.8 1.0 0 {trise} {trise} {duty*2.5n-trise} 2.5n)
vclkn clkn_src 0 pulse(1.0 0.8 0 {trise} {trise} {duty*2.5n-trise} 2.5n)
rclkp clkp_src clkp 50
rclkn clkn_src clkn 50

* tone from a 50 ohm source per side: binp and binn (tone.spice) drive srcp and srcn, and in a
* four-window run becora/window.py places the phase step between the second and third window
rsrcp srcp inp 50
rsrcn srcn inn 50

* references
vref vcm_src 0 0.55
rvcm vcm_src vcm 10
ibias vdda ibias 20u

* scanner with its 1 pF ADC load
xdut inp inn outp outn out_valid clkp clkn vcm ibias rst_n run tap_we
+ tap_addr0 tap_addr1 tap_addr2 tap_addr3 tap_addr4
+ tap_data0 tap_data1 tap_data2 tap_data3 tap_data4 tap_data5 tap_data6 vdda vddd 0 becora
cadcp outp 0 1p
cadcn outn 0 1p

* klu, and the kit's default truncation tolerance back for the analog part: ngspice cuts trtol
* to 1 whenever xspice devices are present, which tripled the cpu time of a window run. device
* bypass stays off, because at fast it left up to 75 uV of false offset on a held sample
* (see doc/notes/simulation-time.md)
.options klu xtrtol=7
* source stepping only: gmin stepping can end in a false operating point with nbias near ground,
* which starts the clock late
.options gminsteps=0

.control
set num_threads=1
set wr_singlescale
save v(outp) v(outn) v(out_valid) v(xdut.c0p) v(xdut.c0n) v(xdut.c1p) v(xdut.c1n) vsupa#branch vsupd#branch
tran 100p $&tstop
wrdata window.dat v(outp) v(outn) v(out_valid) v(xdut.c0p) v(xdut.c0n) v(xdut.c1p) v(xdut.c1n)
meas tran idda avg vsupa#branch from=$&tpower_from to=$&tstop
meas tran iddd avg vsupd#branch from=$&tpower_from to=$&tstop
print idda iddd
.endc

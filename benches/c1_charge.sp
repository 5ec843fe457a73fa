c1_charge: c1 per branch and charge per switch pulse of dac a

* supplies and levels
vdda vdda 0 {vdd}
vhigh one 0 {vddd}
vlow zero 0 0
vmid mid 0 0.55

* 75 mV per side around the input common mode, outputs held at 0.55 V
vinp inp 0 dc 0.625 ac 1
vinn inn 0 dc 0.475 ac -1
vap dap mid 0
van dan mid 0
vbp dbp mid 0
vbn dbn mid 0

* dac a straight gates pulsed, crossed gates and dac b off
xdut inp inn dap dan dbp dbn
+ s0 s0_b zero one s1 s1_b zero one s2 s2_b zero one
+ s3 s3_b zero one s4 s4_b zero one s5 s5_b zero one
+ zero one zero one zero one zero one zero one zero one
+ zero one zero one zero one zero one zero one zero one
+ vdda 0 rdac_pair

* gate sources with 80 ps edges, 2.2 ns wide at half swing
vs0 s0 0 pulse(0 0 1n 80p 80p 2.12n 10n)
vs0b s0_b 0 pulse({vddd} {vddd} 1n 80p 80p 2.12n 10n)
vs1 s1 0 pulse(0 0 1n 80p 80p 2.12n 10n)
vs1b s1_b 0 pulse({vddd} {vddd} 1n 80p 80p 2.12n 10n)
vs2 s2 0 pulse(0 0 1n 80p 80p 2.12n 10n)
vs2b s2_b 0 pulse({vddd} {vddd} 1n 80p 80p 2.12n 10n)
vs3 s3 0 pulse(0 0 1n 80p 80p 2.12n 10n)
vs3b s3_b 0 pulse({vddd} {vddd} 1n 80p 80p 2.12n 10n)
vs4 s4 0 pulse(0 0 1n 80p 80p 2.12n 10n)
vs4b s4_b 0 pulse({vddd} {vddd} 1n 80p 80p 2.12n 10n)
vs5 s5 0 pulse(0 0 1n 80p 80p 2.12n 10n)
vs5b s5_b 0 pulse({vddd} {vddd} 1n 80p 80p 2.12n 10n)

.control
set num_threads=1
op
let vhigh = v(one)
let vdiff = (v(inp) - v(inn)) / 2
setplot const
let vh = op1.vhigh
let amplitude = op1.vdiff
let rb = vector(6) * 0
let cb = vector(6) * 0
let c1_range = vector(2) * 0
let qc = vector(64) * 0
destroy op1

* branch resistance, one branch on at a time
let k = 0
while k < 6
  let weight = 2^k
  let on = vh * (weight = 1)
  let off = vh - on
  alter @vs0[pulse] = [ $&on $&on 1n 80p 80p 2.12n 10n ]
  alter @vs0b[pulse] = [ $&off $&off 1n 80p 80p 2.12n 10n ]
  let on = vh * (weight = 2)
  let off = vh - on
  alter @vs1[pulse] = [ $&on $&on 1n 80p 80p 2.12n 10n ]
  alter @vs1b[pulse] = [ $&off $&off 1n 80p 80p 2.12n 10n ]
  let on = vh * (weight = 4)
  let off = vh - on
  alter @vs2[pulse] = [ $&on $&on 1n 80p 80p 2.12n 10n ]
  alter @vs2b[pulse] = [ $&off $&off 1n 80p 80p 2.12n 10n ]
  let on = vh * (weight = 8)
  let off = vh - on
  alter @vs3[pulse] = [ $&on $&on 1n 80p 80p 2.12n 10n ]
  alter @vs3b[pulse] = [ $&off $&off 1n 80p 80p 2.12n 10n ]
  let on = vh * (weight = 16)
  let off = vh - on
  alter @vs4[pulse] = [ $&on $&on 1n 80p 80p 2.12n 10n ]
  alter @vs4b[pulse] = [ $&off $&off 1n 80p 80p 2.12n 10n ]
  let on = vh * (weight = 32)
  let off = vh - on
  alter @vs5[pulse] = [ $&on $&on 1n 80p 80p 2.12n 10n ]
  alter @vs5b[pulse] = [ $&off $&off 1n 80p 80p 2.12n 10n ]
  op
  let rnow = 0
  if k = 0
    let rnow = (v(inp) - v(xdut.xap0_0.c1)) / i(vap)
  end
  if k = 1
    let rnow = (v(inp) - v(xdut.xap1_0.c1)) / i(vap)
  end
  if k = 2
    let rnow = (v(inp) - v(xdut.xap2_0.c1)) / i(vap)
  end
  if k = 3
    let rnow = (v(inp) - v(xdut.xap3_0.c1)) / i(vap)
  end
  if k = 4
    let rnow = (v(inp) - v(xdut.xap4_0.c1)) / i(vap)
  end
  if k = 5
    let rnow = (v(inp) - v(xdut.xap5_0.c1)) / i(vap)
  end
  let rb[k] = rnow
  destroy $curplot
  let k = k + 1
end

* c1 of every unit group of dac a, side p, with every switch open
alter @vs5[pulse] = [ 0 0 1n 80p 80p 2.12n 10n ]
alter @vs5b[pulse] = [ $&vh $&vh 1n 80p 80p 2.12n 10n ]
ac lin 1 20meg 20meg
let omega = 2 * pi * 20e6
let c1_range[0] = 1
let c1_range[1] = 0
let rgroup = rb[0] * 1
let cg = imag(v(inp) / v(xdut.xap0_0.c1)) / (omega * rgroup)
let cb[0] = cb[0] + cg
let cu = cg / 1
let c1_range[0] = (c1_range[0] + cu - abs(c1_range[0] - cu)) / 2
let c1_range[1] = (c1_range[1] + cu + abs(c1_range[1] - cu)) / 2
let rgroup = rb[1] * 1
let cg = imag(v(inp) / v(xdut.xap1_0.c1)) / (omega * rgroup)
let cb[1] = cb[1] + cg
let cu = cg / 2
let c1_range[0] = (c1_range[0] + cu - abs(c1_range[0] - cu)) / 2
let c1_range[1] = (c1_range[1] + cu + abs(c1_range[1] - cu)) / 2
let rgroup = rb[2] * 1
let cg = imag(v(inp) / v(xdut.xap2_0.c1)) / (omega * rgroup)
let cb[2] = cb[2] + cg
let cu = cg / 4
let c1_range[0] = (c1_range[0] + cu - abs(c1_range[0] - cu)) / 2
let c1_range[1] = (c1_range[1] + cu + abs(c1_range[1] - cu)) / 2
let rgroup = rb[3] * 2
let cg = imag(v(inp) / v(xdut.xap3_0.c1)) / (omega * rgroup)
let cb[3] = cb[3] + cg
let cu = cg / 4
let c1_range[0] = (c1_range[0] + cu - abs(c1_range[0] - cu)) / 2
let c1_range[1] = (c1_range[1] + cu + abs(c1_range[1] - cu)) / 2
let cg = imag(v(inp) / v(xdut.xap3_1.c1)) / (omega * rgroup)
let cb[3] = cb[3] + cg
let cu = cg / 4
let c1_range[0] = (c1_range[0] + cu - abs(c1_range[0] - cu)) / 2
let c1_range[1] = (c1_range[1] + cu + abs(c1_range[1] - cu)) / 2
let rgroup = rb[4] * 4
let cg = imag(v(inp) / v(xdut.xap4_0.c1)) / (omega * rgroup)
let cb[4] = cb[4] + cg
let cu = cg / 4
let c1_range[0] = (c1_range[0] + cu - abs(c1_range[0] - cu)) / 2
let c1_range[1] = (c1_range[1] + cu + abs(c1_range[1] - cu)) / 2
let cg = imag(v(inp) / v(xdut.xap4_1.c1)) / (omega * rgroup)
let cb[4] = cb[4] + cg
let cu = cg / 4
let c1_range[0] = (c1_range[0] + cu - abs(c1_range[0] - cu)) / 2
let c1_range[1] = (c1_range[1] + cu + abs(c1_range[1] - cu)) / 2
let cg = imag(v(inp) / v(xdut.xap4_2.c1)) / (omega * rgroup)
let cb[4] = cb[4] + cg
let cu = cg / 4
let c1_range[0] = (c1_range[0] + cu - abs(c1_range[0] - cu)) / 2
let c1_range[1] = (c1_range[1] + cu + abs(c1_range[1] - cu)) / 2
let cg = imag(v(inp) / v(xdut.xap4_3.c1)) / (omega * rgroup)
let cb[4] = cb[4] + cg
let cu = cg / 4
let c1_range[0] = (c1_range[0] + cu - abs(c1_range[0] - cu)) / 2
let c1_range[1] = (c1_range[1] + cu + abs(c1_range[1] - cu)) / 2
let rgroup = rb[5] * 8
let cg = imag(v(inp) / v(xdut.xap5_0.c1)) / (omega * rgroup)
let cb[5] = cb[5] + cg
let cu = cg / 4
let c1_range[0] = (c1_range[0] + cu - abs(c1_range[0] - cu)) / 2
let c1_range[1] = (c1_range[1] + cu + abs(c1_range[1] - cu)) / 2
let cg = imag(v(inp) / v(xdut.xap5_1.c1)) / (omega * rgroup)
let cb[5] = cb[5] + cg
let cu = cg / 4
let c1_range[0] = (c1_range[0] + cu - abs(c1_range[0] - cu)) / 2
let c1_range[1] = (c1_range[1] + cu + abs(c1_range[1] - cu)) / 2
let cg = imag(v(inp) / v(xdut.xap5_2.c1)) / (omega * rgroup)
let cb[5] = cb[5] + cg
let cu = cg / 4
let c1_range[0] = (c1_range[0] + cu - abs(c1_range[0] - cu)) / 2
let c1_range[1] = (c1_range[1] + cu + abs(c1_range[1] - cu)) / 2
let cg = imag(v(inp) / v(xdut.xap5_3.c1)) / (omega * rgroup)
let cb[5] = cb[5] + cg
let cu = cg / 4
let c1_range[0] = (c1_range[0] + cu - abs(c1_range[0] - cu)) / 2
let c1_range[1] = (c1_range[1] + cu + abs(c1_range[1] - cu)) / 2
let cg = imag(v(inp) / v(xdut.xap5_4.c1)) / (omega * rgroup)
let cb[5] = cb[5] + cg
let cu = cg / 4
let c1_range[0] = (c1_range[0] + cu - abs(c1_range[0] - cu)) / 2
let c1_range[1] = (c1_range[1] + cu + abs(c1_range[1] - cu)) / 2
let cg = imag(v(inp) / v(xdut.xap5_5.c1)) / (omega * rgroup)
let cb[5] = cb[5] + cg
let cu = cg / 4
let c1_range[0] = (c1_range[0] + cu - abs(c1_range[0] - cu)) / 2
let c1_range[1] = (c1_range[1] + cu + abs(c1_range[1] - cu)) / 2
let cg = imag(v(inp) / v(xdut.xap5_6.c1)) / (omega * rgroup)
let cb[5] = cb[5] + cg
let cu = cg / 4
let c1_range[0] = (c1_range[0] + cu - abs(c1_range[0] - cu)) / 2
let c1_range[1] = (c1_range[1] + cu + abs(c1_range[1] - cu)) / 2
let cg = imag(v(inp) / v(xdut.xap5_7.c1)) / (omega * rgroup)
let cb[5] = cb[5] + cg
let cu = cg / 4
let c1_range[0] = (c1_range[0] + cu - abs(c1_range[0] - cu)) / 2
let c1_range[1] = (c1_range[1] + cu + abs(c1_range[1] - cu)) / 2
destroy $curplot
let c1_branch0_ff = 1e15 * cb[0]
let c1_branch1_ff = 1e15 * cb[1]
let c1_branch2_ff = 1e15 * cb[2]
let c1_branch3_ff = 1e15 * cb[3]
let c1_branch4_ff = 1e15 * cb[4]
let c1_branch5_ff = 1e15 * cb[5]
let c1_unit_ff = 1e15 * (cb[0] + cb[1] + cb[2] + cb[3] + cb[4] + cb[5]) / 63
let c1_unit_min_ff = 1e15 * c1_range[0]
let c1_unit_max_ff = 1e15 * c1_range[1]
let r_unit_ohm = rb[0]
let rc_unit_ns = 1e9 * rb[0] * c1_range[1]
echo "c1_unit_ff = $&c1_unit_ff"
echo "c1_unit_min_ff = $&c1_unit_min_ff"
echo "c1_unit_max_ff = $&c1_unit_max_ff"
echo "c1_branch0_ff = $&c1_branch0_ff"
echo "c1_branch1_ff = $&c1_branch1_ff"
echo "c1_branch2_ff = $&c1_branch2_ff"
echo "c1_branch3_ff = $&c1_branch3_ff"
echo "c1_branch4_ff = $&c1_branch4_ff"
echo "c1_branch5_ff = $&c1_branch5_ff"
let c1_branch_ratio = c1_branch5_ff / (32 * c1_branch0_ff)
echo "c1_branch_ratio = $&c1_branch_ratio"
echo "r_unit_ohm = $&r_unit_ohm"
echo "rc_unit_ns = $&rc_unit_ns"

* charge per pulse against code
foreach code 1 2 4 8 16 32 63
  let b0 = floor($code / 1) - 2 * floor($code / 2)
  let b1 = floor($code / 2) - 2 * floor($code / 4)
  let b2 = floor($code / 4) - 2 * floor($code / 8)
  let b3 = floor($code / 8) - 2 * floor($code / 16)
  let b4 = floor($code / 16) - 2 * floor($code / 32)
  let b5 = floor($code / 32) - 2 * floor($code / 64)
  let on = vh * b0
  let off = vh - on
  alter @vs0[pulse] = [ 0 $&on 1n 80p 80p 2.12n 10n ]
  alter @vs0b[pulse] = [ $&vh $&off 1n 80p 80p 2.12n 10n ]
  let on = vh * b1
  let off = vh - on
  alter @vs1[pulse] = [ 0 $&on 1n 80p 80p 2.12n 10n ]
  alter @vs1b[pulse] = [ $&vh $&off 1n 80p 80p 2.12n 10n ]
  let on = vh * b2
  let off = vh - on
  alter @vs2[pulse] = [ 0 $&on 1n 80p 80p 2.12n 10n ]
  alter @vs2b[pulse] = [ $&vh $&off 1n 80p 80p 2.12n 10n ]
  let on = vh * b3
  let off = vh - on
  alter @vs3[pulse] = [ 0 $&on 1n 80p 80p 2.12n 10n ]
  alter @vs3b[pulse] = [ $&vh $&off 1n 80p 80p 2.12n 10n ]
  let on = vh * b4
  let off = vh - on
  alter @vs4[pulse] = [ 0 $&on 1n 80p 80p 2.12n 10n ]
  alter @vs4b[pulse] = [ $&vh $&off 1n 80p 80p 2.12n 10n ]
  let on = vh * b5
  let off = vh - on
  alter @vs5[pulse] = [ 0 $&on 1n 80p 80p 2.12n 10n ]
  alter @vs5b[pulse] = [ $&vh $&off 1n 80p 80p 2.12n 10n ]
  save i(vap) i(van)
  tran 5p 5n

* differential charge cancels the gate feedthrough
  let qnow = -1
  meas tran qp integ i(vap) from=0.5n to=4.5n
  meas tran qn integ i(van) from=0.5n to=4.5n
  if length(qp) = 1
    if length(qn) = 1
      let qnow = (qp - qn) / 2
    end
  end
  let qc[$code] = qnow
  let qfc = 1e15 * qnow
  echo "charge_fc_code$code = $&qfc"
  destroy $curplot
end

* charge per unit and volt of a 2.2 ns pulse into a held 0.55 v, not a g_lsb: the cap set and the
* real pulse width belong to the window benches, which print g_lsb_from_gain
let q_unit_ff = 1e15 * qc[63] / (63 * amplitude)
echo "q_unit_ff = $&q_unit_ff"
.endc
.end

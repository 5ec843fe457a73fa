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
let tp = 2.2e-9
let ci = 4e-12
let rb = vector(6) * 0
let cb = vector(6) * 0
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
    let rnow = (v(inp) - v(xdut.a_c1p0)) / i(vap)
  end
  if k = 1
    let rnow = (v(inp) - v(xdut.a_c1p1)) / i(vap)
  end
  if k = 2
    let rnow = (v(inp) - v(xdut.a_c1p2)) / i(vap)
  end
  if k = 3
    let rnow = (v(inp) - v(xdut.a_c1p3)) / i(vap)
  end
  if k = 4
    let rnow = (v(inp) - v(xdut.a_c1p4)) / i(vap)
  end
  if k = 5
    let rnow = (v(inp) - v(xdut.a_c1p5)) / i(vap)
  end
  let rb[k] = rnow
  destroy $curplot
  let k = k + 1
end

* c1 net capacitance with every switch open
alter @vs5[pulse] = [ 0 0 1n 80p 80p 2.12n 10n ]
alter @vs5b[pulse] = [ $&vh $&vh 1n 80p 80p 2.12n 10n ]
ac lin 1 20meg 20meg
let omega = 2 * pi * 20e6
let cb[0] = imag(v(inp) / v(xdut.a_c1p0)) / (omega * rb[0])
let cb[1] = imag(v(inp) / v(xdut.a_c1p1)) / (omega * rb[1])
let cb[2] = imag(v(inp) / v(xdut.a_c1p2)) / (omega * rb[2])
let cb[3] = imag(v(inp) / v(xdut.a_c1p3)) / (omega * rb[3])
let cb[4] = imag(v(inp) / v(xdut.a_c1p4)) / (omega * rb[4])
let cb[5] = imag(v(inp) / v(xdut.a_c1p5)) / (omega * rb[5])
destroy $curplot
let c1_branch0_ff = 1e15 * cb[0]
let c1_branch1_ff = 1e15 * cb[1]
let c1_branch2_ff = 1e15 * cb[2]
let c1_branch3_ff = 1e15 * cb[3]
let c1_branch4_ff = 1e15 * cb[4]
let c1_branch5_ff = 1e15 * cb[5]
let c1_unit_ff = 1e15 * mean(cb) * 6 / 63
let r_unit_ohm = rb[0]
let rc_unit_ns = 1e9 * rb[0] * cb[0]
echo "c1_unit_ff = $&c1_unit_ff"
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

let g_lsb_eff = qc[63] / (63 * amplitude * ci)
let g_lsb_nominal = tp / (rb[0] * ci)
echo "g_lsb_eff = $&g_lsb_eff"
echo "g_lsb_nominal = $&g_lsb_nominal"
.endc
.end

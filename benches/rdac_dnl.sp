rdac_dnl: conductance of both dacs over all magnitude codes

* supplies and levels
vdda vdda 0 {vdd}
vhigh one 0 {vddd}
vlow zero 0 0
vmid mid 0 {vdd/2}

* 10 mV differential across each dac, outputs held at mid-supply
vinp inp 0 {vdd/2+5m}
vinn inn 0 {vdd/2-5m}
vap dap mid 0
van dan mid 0
vbp dbp mid 0
vbn dbn mid 0

* both dacs take the same code, sign 0
xdut inp inn dap dan dbp dbn
+ s0 s0_b zero one s1 s1_b zero one s2 s2_b zero one
+ s3 s3_b zero one s4 s4_b zero one s5 s5_b zero one
+ s0 s0_b zero one s1 s1_b zero one s2 s2_b zero one
+ s3 s3_b zero one s4 s4_b zero one s5 s5_b zero one
+ vdda 0 rdac_pair

* code bits
vs0 s0 0 0
vs0b s0_b 0 {vddd}
vs1 s1 0 0
vs1b s1_b 0 {vddd}
vs2 s2 0 0
vs2b s2_b 0 {vddd}
vs3 s3 0 0
vs3b s3_b 0 {vddd}
vs4 s4 0 0
vs4b s4_b 0 {vddd}
vs5 s5 0 0
vs5b s5_b 0 {vddd}

* select switch of cap set 0 alone at the cap sets' 0.55 v, 100 ua through each side
vcm cm 0 0.55
xsel selp seln dbp_idle dbn_idle zero one zero one zero zero zero one set0p set0n set1p set1n cm one 0 pingpong
vset0p set0p cm 0
vset0n set0n cm 0
iselp 0 selp 100u
iseln 0 seln 100u
vbpidle dbp_idle cm 0
vbnidle dbn_idle cm 0

.control
set num_threads=1
shell rm -f rdac_dnl.dat

* select switch
op
let select_ohm = (v(selp) - v(set0p)) / 100e-6
echo "select_ohm = $&select_ohm"
let vhigh = v(one)
let vdiff = v(inp) - v(inn)
setplot const
let vh = op1.vhigh
let dvin = op1.vdiff
let rsel = op1.select_ohm
let code = 0
destroy op1

while code < 64
  let b0 = floor(code / 1) - 2 * floor(code / 2)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b3 = floor(code / 8) - 2 * floor(code / 16)
  let b4 = floor(code / 16) - 2 * floor(code / 32)
  let b5 = floor(code / 32) - 2 * floor(code / 64)
  let on0 = vh * b0
  let on1 = vh * b1
  let on2 = vh * b2
  let on3 = vh * b3
  let on4 = vh * b4
  let on5 = vh * b5
  let off0 = vh - on0
  let off1 = vh - on1
  let off2 = vh - on2
  let off3 = vh - on3
  let off4 = vh - on4
  let off5 = vh - on5
  alter vs0 dc = $&on0
  alter vs0b dc = $&off0
  alter vs1 dc = $&on1
  alter vs1b dc = $&off1
  alter vs2 dc = $&on2
  alter vs2b dc = $&off2
  alter vs3 dc = $&on3
  alter vs3b dc = $&off3
  alter vs4 dc = $&on4
  alter vs4b dc = $&off4
  alter vs5 dc = $&on5
  alter vs5b dc = $&off5
  op
  let ga = (i(vap) - i(van)) / dvin
  let gb = (i(vbp) - i(vbn)) / dvin

* unit resistor and switch from the one-unit branch
  if code = 1
    let r_unit_ohm = (v(inp) - v(xdut.xap0_0.c1)) / i(vap)
    let switch_ohm = (v(xdut.xap0_0.c1) - v(dap)) / i(vap)
    echo "r_unit_ohm = $&r_unit_ohm"
    echo "switch_ohm = $&switch_ohm"
  end

  if code = 63
    let g_full_source_us = 1e6 / (1 / ga + 2 * (50 + rsel))
    echo "g_full_source_us = $&g_full_source_us"
  end

  echo "$&code $&ga $&gb" >> rdac_dnl.dat
  destroy all
  let code = code + 1
end
.endc
.end

caldac levels at every code and the largest step error of each side

* supply and references
vsupply supply 0 {vdd}
rsupply supply vdda 1
vrefp_src refp_src 0 {vref}
rrefp refp_src vrefp 10
vrefn_src refn_src 0 0
rrefn refn_src vrefn 10

* code inputs: each bit source is set to 0 or 1 by the control block
vbit4 bit4 0 0
vbit3 bit3 0 0
vbit2 bit2 0 0
vbit1 bit1 0 0
vbit0 bit0 0 0
ec4 c4 0 bit4 0 {vdd}
ec3 c3 0 bit3 0 {vdd}
ec2 c2 0 bit2 0 {vdd}
ec1 c1 0 bit1 0 {vdd}
ec0 c0 0 bit0 0 {vdd}

xdut vdda 0 vrefp vrefn c4 c3 c2 c1 c0 calp caln caldac

* next stage: the cal unit of each side
xcalp calp 0 cap_cmim w=1.2u l=1.2u
xcaln caln 0 cap_cmim w=1.2u l=1.2u

.control
set num_threads=1
let levelp = vector(32)
let leveln = vector(32)
let code = 0
while code < 32
  let bit4 = floor(code / 16) - 2 * floor(code / 32)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit0 = code - 2 * floor(code / 2)
  alter vbit4 dc = $&bit4
  alter vbit3 dc = $&bit3
  alter vbit2 dc = $&bit2
  alter vbit1 dc = $&bit1
  alter vbit0 dc = $&bit0
  op
  let p = v(calp)
  let n = v(caln)
  echo "calp$&const.code = $&p"
  echo "caln$&const.code = $&n"
  let const.levelp[const.code] = p
  let const.leveln[const.code] = n
  let const.code = const.code + 1
end
setplot const

* step error against the mean step, in steps
let stepp = levelp[1,31] - levelp[0,30]
let stepn = leveln[1,31] - leveln[0,30]
let meanp = (levelp[31] - levelp[0]) / 31
let meann = (leveln[31] - leveln[0]) / 31
let errorp = vecmax(abs(stepp / meanp - 1))
let errorn = vecmax(abs(stepn / meann - 1))
let error = max(errorp, errorn)
let meanp_mv = meanp * 1000
let meann_mv = meann * 1000
echo "step_p_mv = $&meanp_mv"
echo "step_n_mv = $&meann_mv"
echo "step_error_p_steps = $&errorp"
echo "step_error_n_steps = $&errorn"
echo "step_error_steps = $&error"
.endc
.end

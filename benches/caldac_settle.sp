caldac settling into code 16

* supply and references
vsupply supply 0 {vdd}
rsupply supply vdda 1
vrefp_src refp_src 0 {vref}
rrefp refp_src vrefp 10
vrefn_src refn_src 0 0
rrefn refn_src vrefn 10

* code sequence 0, 16, 31, 16, 15, 16, 17, 16 at 40 ns a step
vc4 c4_src 0 pwl(0 0 40n 0 40.1n {vdd} 160n {vdd} 160.1n 0 200n 0 200.1n {vdd})
vc3 c3_src 0 pwl(0 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0)
vc2 c2_src 0 pwl(0 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0)
vc1 c1_src 0 pwl(0 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0)
vc0 c0_src 0 pwl(0 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0 240n 0 240.1n {vdd} 280n {vdd} 280.1n 0)
rc4 c4_src c4 100
rc3 c3_src c3 100
rc2 c2_src c2 100
rc1 c1_src c1 100
rc0 c0_src c0 100

xdut vdda 0 vrefp vrefn c4 c3 c2 c1 c0 calp caln caldac

* coupling unit into each top plate
xcoupp calp topp cap_cmim w=1.2u l=1.2u
xcoupn caln topn cap_cmim w=1.2u l=1.2u
xwirep calp 0 cparasitic c=5f
xwiren caln 0 cparasitic c=5f
xtopp topp 0 cap_cmim w=40.8u l=40.8u
xtopn topn 0 cap_cmim w=40.8u l=40.8u
* DC path for the floating top plates
rtopp topp 0 100meg
rtopn topn 0 100meg

.tran 20p 320n

.control
set num_threads=1
save calp caln vrefp vrefn xdut.t16 i(vrefp_src)
run
* error against the settled tap, in LSB of the converter (1 V at these outputs)
meas tran target find v(xdut.t16) at=78n
meas tran p1 find v(calp) at=48n
meas tran n1 find v(caln) at=48n
meas tran p2 find v(calp) at=128n
meas tran n2 find v(caln) at=128n
meas tran p3 find v(calp) at=208n
meas tran n3 find v(caln) at=208n
meas tran p4 find v(calp) at=288n
meas tran n4 find v(caln) at=288n
meas tran top find v(vrefp) at=78n
meas tran bottom find v(vrefn) at=78n
meas tran iref avg i(vrefp_src) from=20n to=38n
let errors = vector(8)
let errors[0] = abs(p1 - target)
let errors[1] = abs(n1 - target)
let errors[2] = abs(p2 - target)
let errors[3] = abs(n2 - target)
let errors[4] = abs(p3 - target)
let errors[5] = abs(n3 - target)
let errors[6] = abs(p4 - target)
let errors[7] = abs(n4 - target)
let settle = vecmax(errors) / (top - bottom)
let iref_ua = -iref * 1e6
echo "settle_lsb = $&settle"
echo "iref_ua = $&iref_ua"
.endc
.end

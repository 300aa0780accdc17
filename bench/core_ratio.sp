core_ratio: bjt_core dVBE averaged over one DEM rotation, against ideal unit matching

* supplies
vdda vdda 0 {vdd}
vpwr pwr 0 {vdd}
vpwrb pwr_b 0 0

* PTAT bias sink as from ptat_bias, cascoded
vcas cas 0 1.2
bbias sink 0 i=1u*(temper+273.15)/300.15
xcas ibc cas sink 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xcsink sink 0 cparasitic C=10f

* Steering as switch_drivers decodes it: unit ptr goes to QL and the other
* five to QR, or the reverse when swap is high. ptr = 6 steers every unit to
* one side.
vptr ptr 0 0
vswap swap 0 0
bsl0 sl0_src 0 v=v(swap) > 0.5 ? (abs(v(ptr) - 0) < 0.5 ? 0 : {vdd}) : (abs(v(ptr) - 0) < 0.5 ? {vdd} : 0)
bsl1 sl1_src 0 v=v(swap) > 0.5 ? (abs(v(ptr) - 1) < 0.5 ? 0 : {vdd}) : (abs(v(ptr) - 1) < 0.5 ? {vdd} : 0)
bsl2 sl2_src 0 v=v(swap) > 0.5 ? (abs(v(ptr) - 2) < 0.5 ? 0 : {vdd}) : (abs(v(ptr) - 2) < 0.5 ? {vdd} : 0)
bsl3 sl3_src 0 v=v(swap) > 0.5 ? (abs(v(ptr) - 3) < 0.5 ? 0 : {vdd}) : (abs(v(ptr) - 3) < 0.5 ? {vdd} : 0)
bsl4 sl4_src 0 v=v(swap) > 0.5 ? (abs(v(ptr) - 4) < 0.5 ? 0 : {vdd}) : (abs(v(ptr) - 4) < 0.5 ? {vdd} : 0)
bsl5 sl5_src 0 v=v(swap) > 0.5 ? (abs(v(ptr) - 5) < 0.5 ? 0 : {vdd}) : (abs(v(ptr) - 5) < 0.5 ? {vdd} : 0)
bsl0b sl0_b_src 0 v={vdd} - v(sl0_src)
bsl1b sl1_b_src 0 v={vdd} - v(sl1_src)
bsl2b sl2_b_src 0 v={vdd} - v(sl2_src)
bsl3b sl3_b_src 0 v={vdd} - v(sl3_src)
bsl4b sl4_b_src 0 v={vdd} - v(sl4_src)
bsl5b sl5_b_src 0 v={vdd} - v(sl5_src)
rsl0 sl0_src sl0 1k
rsl1 sl1_src sl1 1k
rsl2 sl2_src sl2 1k
rsl3 sl3_src sl3 1k
rsl4 sl4_src sl4 1k
rsl5 sl5_src sl5 1k
rsl0b sl0_b_src sl0_b 1k
rsl1b sl1_b_src sl1_b 1k
rsl2b sl2_b_src sl2_b 1k
rsl3b sl3_b_src sl3_b 1k
rsl4b sl4_b_src sl4_b 1k
rsl5b sl5_b_src sl5_b 1k

* trim code 29
vtr0 tr0 0 {vdd}
vtr1 tr1 0 0
vtr2 tr2 0 {vdd}
vtr3 tr3 0 {vdd}
vtr4 tr4 0 {vdd}
vtr5 tr5 0 0
vtr0b tr0_b 0 0
vtr1b tr1_b 0 {vdd}
vtr2b tr2_b 0 0
vtr3b tr3_b 0 0
vtr4b tr4_b 0 0
vtr5b tr5_b 0 {vdd}

xcore vdda 0 pwr pwr_b ibc sl0 sl1 sl2 sl3 sl4 sl5 sl0_b sl1_b sl2_b sl3_b sl4_b sl5_b
+ tr0 tr1 tr2 tr3 tr4 tr5 tr0_b tr1_b tr2_b tr3_b tr4_b tr5_b vl vr bjt_core

* integrator1 sampling capacitors, 23 units a side
xcvl vl 0 cap_cmim w=10e-6 l=10e-6 m=23
xcvr vr 0 cap_cmim w=10e-6 l=10e-6 m=23

* Ideal currents into QL and QR for the reference, and vforce, which takes
* the units off QL at 0.3 V when rforce is 1 Ohm
iql 0 vl 0
iqr 0 vr 0
vforce force_node 0 0.3
rforce force_node vl 1e12

.control
* unit k alone on QL (dc1), then alone on QR (dc2)
dc vptr 0 5 1
alter vswap dc=1
dc vptr 0 5 1
let dvbe = 0.5*((dc2.v(vl) - dc1.v(vl)) + (dc1.v(vr) - dc2.v(vr)))
let rotation = mean(dvbe)
let spread = vecmax(dvbe) - vecmin(dvbe)
set rotation = "$&rotation"
set spread = "$&spread"

* mean unit current, every unit on QL with vl held at 0.3 V
alter vptr dc=6
alter rforce resistance=1
op
let one = i(vforce)/6
let five = 5*one
set one = "$&one"
set five = "$&five"
alter rforce resistance=1e12

* QL and then QR alone at the mean unit current and five times it
alter vswap dc=0
alter iql dc=$one
op
let level = v(vl)
set ql_one = "$&level"
alter iql dc=$five
op
let level = v(vl)
set ql_five = "$&level"
alter iql dc=0
alter vswap dc=1
alter iqr dc=$one
op
let level = v(vr)
set qr_one = "$&level"
alter iqr dc=$five
op
let level = v(vr)
set qr_five = "$&level"

let ideal = 0.5*(($ql_five - $ql_one) + ($qr_five - $qr_one))
let error_uv = ($rotation - ideal)*1e6
let dvbe_mv = $rotation*1e3
let spread_uv = $spread*1e6
let unit_ua = $one*1e6
echo "error_uv = $&error_uv"
echo "dvbe_mv = $&dvbe_mv"
echo "spread_uv = $&spread_uv"
echo "unit_ua = $&unit_ua"
.endc
.end

core: bjt_core VBE, delta VBE and unit current at three trim codes

.include ../spice/ptat_bias.sp

* supplies, the core on its own supply for its current
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
vpwr pwr_src 0 {vdd}
vpwrb pwr_b_src 0 0
rpwr pwr_src pwr 1k
rpwrb pwr_b_src pwr_b 1k

* bias, chop phase held
xbias vdda 0 pwr pwr_b vdda 0 ibc ibi1 ibi2 ibcmp vcm ptat_bias
xdi1 ibi1 ibi1 vdda vdda sg13_hv_pmos w=2u l=10u ng=1 m=2
xdi2 ibi2 ibi2 vdda vdda sg13_hv_pmos w=2u l=10u ng=1 m=2
xdcmp ibcmp ibcmp vdda vdda sg13_hv_pmos w=2u l=10u ng=1 m=2
cvcm vcm 0 200f

* steering: unit 0 on QL, the rest on QR
vsl0 sl0_src 0 {vdd}
vsl1 sl1_src 0 0
vsl2 sl2_src 0 0
vsl3 sl3_src 0 0
vsl4 sl4_src 0 0
vsl5 sl5_src 0 0
vsl0b sl0_b_src 0 0
vsl1b sl1_b_src 0 {vdd}
vsl2b sl2_b_src 0 {vdd}
vsl3b sl3_b_src 0 {vdd}
vsl4b sl4_b_src 0 {vdd}
vsl5b sl5_b_src 0 {vdd}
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
vtr0 tr0_src 0 {vdd}
vtr1 tr1_src 0 0
vtr2 tr2_src 0 {vdd}
vtr3 tr3_src 0 {vdd}
vtr4 tr4_src 0 {vdd}
vtr5 tr5_src 0 0
vtr0b tr0_b_src 0 0
vtr1b tr1_b_src 0 {vdd}
vtr2b tr2_b_src 0 0
vtr3b tr3_b_src 0 0
vtr4b tr4_b_src 0 0
vtr5b tr5_b_src 0 {vdd}
rtr0 tr0_src tr0 1k
rtr1 tr1_src tr1 1k
rtr2 tr2_src tr2 1k
rtr3 tr3_src tr3 1k
rtr4 tr4_src tr4 1k
rtr5 tr5_src tr5 1k
rtr0b tr0_b_src tr0_b 1k
rtr1b tr1_b_src tr1_b 1k
rtr2b tr2_b_src tr2_b 1k
rtr3b tr3_b_src tr3_b 1k
rtr4b tr4_b_src tr4_b 1k
rtr5b tr5_b_src tr5_b 1k

xcore vddc 0 pwr pwr_b ibc sl0 sl1 sl2 sl3 sl4 sl5 sl0_b sl1_b sl2_b sl3_b sl4_b sl5_b
+ tr0 tr1 tr2 tr3 tr4 tr5 tr0_b tr1_b tr2_b tr3_b tr4_b tr5_b vl vr bjt_core

* Start each operating point near the running bias, because from zero the
* solver often fails to pass the start-up circuit.
.nodeset v(xbias.xamp.vp)={vdd-1.09} v(xbias.xamp.vpc)={vdd-1.8} v(xbias.xamp.nb)=0.93 v(xbias.xamp.nbc)=1.2
.nodeset v(xbias.xamp.sense)={vdd} v(xbias.xamp.kick)=0 v(xbias.xamp.follow)=2.1

* integrator1 sampling capacitors, 23 units a side
xcvl vl 0 cap_cmim w=10e-6 l=10e-6 m=23
xcvr vr 0 cap_cmim w=10e-6 l=10e-6 m=23

* rforce is switched to 1 Ohm for the unit currents. vl then sits at 0.3 V,
* QL stays off and the units on QL flow out through vforce.
vforce force_node 0 0.3
rforce force_node vl 1e12

.control
* When Newton fails from the nodesets, each operating point is taken from a
* transient of 30 us with the supplies ramped up in 5 us, so the start-up kicks
* the bias as it does at power-up. Gmin and source stepping are left out,
* because they can settle in the bias's zero-current state, where the npn13G2
* self-heating model returns NaN.
optran 1 0 0 5n 30u 5u

op
let vbe = v(vl)
let high = v(vdda)
let vbe_mv = vbe*1e3
let idd_ua = -i(vddc)*1e6
echo "vbe_mv = $&vbe_mv"
echo "idd_ua = $&idd_ua"

* five units on QL
alter vsl1 dc=$&high
alter vsl2 dc=$&high
alter vsl3 dc=$&high
alter vsl4 dc=$&high
alter vsl1b dc=0
alter vsl2b dc=0
alter vsl3b dc=0
alter vsl4b dc=0
op
let dvbe_mv = (v(vl) - op1.vbe)*1e3
echo "dvbe_mv = $&dvbe_mv"

* back to one unit, vl forced
setplot op1
alter vsl1 dc=0
alter vsl2 dc=0
alter vsl3 dc=0
alter vsl4 dc=0
alter vsl1b dc=$&high
alter vsl2b dc=$&high
alter vsl3b dc=$&high
alter vsl4b dc=$&high
alter rforce resistance=1
op
let iu29_ua = i(vforce)*1e6
echo "iu29_ua = $&iu29_ua"

* code 0
setplot op1
alter vtr0 dc=0
alter vtr2 dc=0
alter vtr3 dc=0
alter vtr4 dc=0
alter vtr0b dc=$&high
alter vtr2b dc=$&high
alter vtr3b dc=$&high
alter vtr4b dc=$&high
op
let iu0_ua = i(vforce)*1e6
echo "iu0_ua = $&iu0_ua"

* code 63
setplot op1
alter vtr0 dc=$&high
alter vtr1 dc=$&high
alter vtr2 dc=$&high
alter vtr3 dc=$&high
alter vtr4 dc=$&high
alter vtr5 dc=$&high
alter vtr0b dc=0
alter vtr1b dc=0
alter vtr2b dc=0
alter vtr3b dc=0
alter vtr4b dc=0
alter vtr5b dc=0
op
let iu63_ua = i(vforce)*1e6
echo "iu63_ua = $&iu63_ua"
.endc
.end

bias_loop: loop gain of the ptat_bias feedback loop in each chop phase

.include ../spice/ptat_bias.sp

* supplies and controls, chop levels set from the control block
vdda vdda 0 {vdd}
vpwr pwr_src 0 {vdd}
vpwrb pwr_b_src 0 0
vchp chp_src 0 {vdd}
vchpb chp_b_src 0 0
rpwr pwr_src pwr 1k
rpwrb pwr_b_src pwr_b 1k
rchp chp_src chp 1k
rchpb chp_b_src chp_b 1k

xbias vdda 0 pwr pwr_b chp chp_b ibc ibi1 ibi2 ibcmp vcm ptat_bias

* loads as in the sensor
xdcore ibc ibc vdda vdda sg13_hv_pmos w=1u l=4u ng=1 m=256
xdi1 ibi1 ibi1 vdda vdda sg13_hv_pmos w=2u l=10u ng=1 m=2
xdi2 ibi2 ibi2 vdda vdda sg13_hv_pmos w=2u l=10u ng=1 m=2
xdcmp ibcmp ibcmp vdda vdda sg13_hv_pmos w=2u l=10u ng=1 m=2
cvcm vcm 0 200f

* The loop is broken at the amplifier inputs. A current across each closed
* sense switch is a series voltage injection there, so no element has to be
* opened. Only the sources of the phase under test get an AC value.
ipos0 xbias.xa xbias.g1 dc 0 ac 0
ineg0 xbias.g2 xbias.yb dc 0 ac 0
ipos1 xbias.xb xbias.g2 dc 0 ac 0
ineg1 xbias.g1 xbias.ya dc 0 ac 0

* start near the running bias, because the extracted core's operating point
* failed from zero
.nodeset v(xbias.xamp.vp)={vdd-1.09} v(xbias.xamp.vpc)={vdd-1.8} v(xbias.xamp.nb)=0.93 v(xbias.xamp.nbc)=1.2
.nodeset v(xbias.xamp.sense)={vdd} v(xbias.xamp.kick)=0 v(xbias.xamp.follow)=2.1
.nodeset v(xbias.xa)=0.74 v(xbias.ya)=0.68 v(xbias.xb)=1.35 v(xbias.yb)=0.74

.control
op
let high = v(vdda)

* chp high: xa against yb
alter @ipos0[acmag]=1
alter @ineg0[acmag]=1
ac dec 40 10 100meg
let gain = -(v(xbias.xa)-v(xbias.yb))/(v(xbias.g1)-v(xbias.g2))
let gain_db = db(gain)
let phase = 180+180/pi*cph(gain)
meas ac fu0 when gain_db=0
meas ac pm0 find phase when gain_db=0
meas ac dc0 find gain_db at=10

* chp low: xb against ya
alter @ipos0[acmag]=0
alter @ineg0[acmag]=0
alter @ipos1[acmag]=1
alter @ineg1[acmag]=1
setplot op1
alter vchp dc=0
alter vchpb dc=$&high
ac dec 40 10 100meg
let gain = -(v(xbias.xb)-v(xbias.ya))/(v(xbias.g2)-v(xbias.g1))
let gain_db = db(gain)
let phase = 180+180/pi*cph(gain)
meas ac fu1 when gain_db=0
meas ac pm1 find phase when gain_db=0
meas ac dc1 find gain_db at=10

* worse phase
let pm_deg = 0.5*(ac1.pm0+pm1-abs(ac1.pm0-pm1))
let fu_khz = 0.5*(ac1.fu0+fu1-abs(ac1.fu0-fu1))/1e3
let dc_db = 0.5*(ac1.dc0+dc1-abs(ac1.dc0-dc1))
echo "pm_deg = $&pm_deg"
echo "fu_khz = $&fu_khz"
echo "dc_db = $&dc_db"
.endc
.end

comparator_offset: input offset of one comparator by bisection over eleven strobes

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vhi hi 0 {vdd}

* PTAT bias sink, cascoded as in ptat_bias and off in power-down
vcas cas 0 1.2
bbias sink 0 i=1u*(temper+273.15)/300.15*v(pwr)/{vdd}
xcas ibcmp cas sink 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
* The sink node needs its drain and wire capacitance. Without it two of 30
* samples stopped with "timestep too small" there at a strobe edge.
xcsink sink 0 cparasitic C=10f

* Clock edge k comes at 4k us, in the drivers' order: the sum is held when trk
* falls (like p2), strb rises 2 ns later and the sum goes back to the common
* mode when rs rises (like p1d), 3 ns after the middle of the strobe edge.
vpwr pwr_src 0 pwl(0 0 1u 0 1.003u {vdd})
vpwrb pwr_b_src 0 pwl(0 {vdd} 1u {vdd} 1.003u 0)
vstrb strb_src 0 pulse(0 {vdd} 4.002u 2n 2n 1.997u 4u)
vtrk trk_src 0 pulse({vdd} 0 4u 1n 1n 2.007u 4u)
vtrkb trk_b_src 0 pulse(0 {vdd} 4u 1n 1n 2.007u 4u)
vrs rs_src 0 pulse(0 {vdd} 4.0055u 1n 1n 1.9985u 4u)
rpwr pwr_src pwr 1k
rpwrb pwr_b_src pwr_b 1k
rstrb strb_src strb 1k
rtrk trk_src trk 1k
rtrkb trk_b_src trk_b 1k
rrs rs_src rs 1k

* differential input, set between strobes by the control block
vdelta delta 0 0
bp inp 0 v=1.2+0.5*v(delta)
bn inn 0 v=1.2-0.5*v(delta)
vcm cm_src 0 1.2

* 1 kOhm sources and the switches of integrator2 onto the held sum nodes
rp inp ap 1k
rn inn an 1k
xspn sump trk ap 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xspp sump trk_b ap hi sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xsnn sumn trk an 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xsnp sumn trk_b an hi sg13_hv_pmos w=1u l=0.45u ng=1 m=1
rcm cm_src cm 1k
xrp sump rs cm 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xrn sumn rs cm 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xcp sump 0 cparasitic C=60f
xcn sumn 0 cparasitic C=60f

xcmp vdda 0 vddd 0 pwr pwr_b strb sump sumn ibcmp comp comparator
xload comp 0 cparasitic C=15f

.control
save comp delta vddd

* Bisection from -32 to +32 mV, 31 uV after eleven decisions. Each input is
* set 1 us after the strobe before its own, while the sum tracks.
let low = -32m
let high = 32m
let input = 0
stop when time > 7u
tran 1n 47u 0 100n
let k = 1
while k le 11
  let last = length(comp) - 1
  if comp[last] gt 0.5*vddd[last]
    let high = input
  else
    let low = input
  end
  if k lt 11
    let input = 0.5*(low + high)
    alter vdelta dc=$&input
    let next = 4u*(k + 1) + 3u
    delete all
    stop when time > $&next
    resume
  end
  let k = k + 1
end

let offset_mv = 500*(low + high)
let range_mv = 1000*(high - low)
echo "offset_mv = $&offset_mv"
echo "range_mv = $&range_mv"
.endc
.end

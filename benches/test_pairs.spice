test_pairs: select switches and on-chip pairs at DC

* SUPPLY AND TEST LEVELS
vsupply vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* EXTERNAL RESISTORS
* Instance o has no external resistors, so its XS and XR currents are
* exactly the off leakage of the on-chip pairs' switches.
vms_e vdd sense_top_e 0
rs_e sense_top_e sense_e 20k
vmr_e vdd ref_top_e 0
rr_e ref_top_e ref_e 20k

vms_z vdd sense_top_z 0
rs_z sense_top_z sense_z 20k
vmr_z vdd ref_top_z 0
rr_z ref_top_z ref_z 20k

vms_c vdd sense_top_c 0
rs_c sense_top_c sense_c 20k
vmr_c vdd ref_top_c 0
rr_c ref_top_c ref_c 20k

vms_g vdd sense_top_g 0
rs_g sense_top_g sense_g 20k
vmr_g vdd ref_top_g 0
rr_g ref_top_g ref_g 20k

* INPUT NODES HELD AT VDD - 0.2 V
vxs_e xs_e 0 {vdd - 0.2}
vxr_e xr_e 0 {vdd - 0.2}
vxs_o xs_o 0 {vdd - 0.2}
vxr_o xr_o 0 {vdd - 0.2}
vxs_z xs_z 0 {vdd - 0.2}
vxr_z xr_z 0 {vdd - 0.2}
vxs_c xs_c 0 {vdd - 0.2}
vxr_c xr_c 0 {vdd - 0.2}
vxs_g xs_g 0 {vdd - 0.2}
vxr_g xr_g 0 {vdd - 0.2}

* TEST PINS THROUGH 1 KOHM
rtz_e low tz_e 1k
rtg_e low tg_e 1k
rtz_o low tz_o 1k
rtg_o low tg_o 1k
rtz_z high tz_z 1k
rtg_z low tg_z 1k
rtz_c high tz_c 1k
rtg_c high tg_c 1k
rtz_g low tz_g 1k
rtg_g high tg_g 1k

* ONE INSTANCE FOR EACH SELECTION
xdut_e vdd 0 sense_e ref_e xs_e xr_e tz_e tg_e test_pairs
xdut_o vdd 0 sense_o ref_o xs_o xr_o tz_o tg_o test_pairs
xdut_z vdd 0 sense_z ref_z xs_z xr_z tz_z tg_z test_pairs
xdut_c vdd 0 sense_c ref_c xs_c xr_c tz_c tg_c test_pairs
xdut_g vdd 0 sense_g ref_g xs_g xr_g tz_g tg_g test_pairs

* The leakage is read as a difference of nanoamperes against 10 uA
* neighbours, so the operating point is solved far below the default reltol.
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
op

* ZERO AND GAIN PAIRS
let zero_error = 100 * abs(i(vxs_z) / i(vxr_z) - 1)
let gain_density = 8 * (1 - i(vxs_g) / i(vxr_g))

* SWITCH RESISTANCE
let ron_sense = (v(sense_e) - v(xs_e)) / i(vms_e)
let ron_ref = (v(ref_e) - v(xr_e)) / i(vmr_e)
let ron_zas = (v(xdut_z.za) - v(xs_z)) / i(vxs_z)
let ron_zbr = (v(xdut_z.zb) - v(xr_z)) / i(vxr_z)
let ron_zar = (v(xdut_c.za) - v(xr_c)) / i(vxr_c)
let ron_zbs = (v(xdut_c.zb) - v(xs_c)) / i(vxs_c)
let ron_gs = (v(xdut_g.gs) - v(xs_g)) / i(vxs_g)
let ron_gr = (v(xdut_g.gr) - v(xr_g)) / i(vxr_g)
let ron_all = vector(8)
let ron_all[0] = ron_sense
let ron_all[1] = ron_ref
let ron_all[2] = ron_zas
let ron_all[3] = ron_zbr
let ron_all[4] = ron_zar
let ron_all[5] = ron_zbs
let ron_all[6] = ron_gs
let ron_all[7] = ron_gr
let ron = maximum(ron_all)

* OFF LEAKAGE INTO XS AND XR
let leak_all = vector(8)
let leak_all[0] = abs(i(vxs_o))
let leak_all[1] = abs(i(vxr_o))
let leak_all[2] = abs(i(vms_z))
let leak_all[3] = abs(i(vmr_z))
let leak_all[4] = abs(i(vms_c))
let leak_all[5] = abs(i(vmr_c))
let leak_all[6] = abs(i(vms_g))
let leak_all[7] = abs(i(vmr_g))
let leak_na = 1e9 * maximum(leak_all)

echo "zero_error = $&zero_error"
echo "gain_density = $&gain_density"
echo "ron = $&ron"
echo "leak_na = $&leak_na"
.endc
.end

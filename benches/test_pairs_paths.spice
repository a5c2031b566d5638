test_pairs_paths: resistance of every selected path, from the ports at DC

* SUPPLY AND TEST LEVELS
vsupply vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* EXTERNAL SENSOR AND REFERENCE
* Every instance carries them, as the board does, so the off switches leak as in use.
rs_e vdd sense_e 20k
rr_e vdd ref_e 20k
rs_z vdd sense_z 20k
rr_z vdd ref_z 20k
rs_c vdd sense_c 20k
rr_c vdd ref_c 20k
rs_g vdd sense_g 20k
rr_g vdd ref_g 20k

* INPUT NODES HELD AT VDD - 0.2 V
vxs_e xs_e 0 {vdd - 0.2}
vxr_e xr_e 0 {vdd - 0.2}
vxs_z xs_z 0 {vdd - 0.2}
vxr_z xr_z 0 {vdd - 0.2}
vxs_c xs_c 0 {vdd - 0.2}
vxr_c xr_c 0 {vdd - 0.2}
vxs_g xs_g 0 {vdd - 0.2}
vxr_g xr_g 0 {vdd - 0.2}

* ONE INSTANCE FOR EACH SELECTION
xdut_e vdd 0 sense_e ref_e xs_e xr_e low low test_pairs
xdut_z vdd 0 sense_z ref_z xs_z xr_z high low test_pairs
xdut_c vdd 0 sense_c ref_c xs_c xr_c high high test_pairs
xdut_g vdd 0 sense_g ref_g xs_g xr_g low high test_pairs

* A tenth of an ohm is 5e-6 of a path, so the operating point is solved far below the default
* tolerances.
.option reltol=1e-7 abstol=1e-15 vntol=1e-10

.control
set num_threads=1
op

* PATH RESISTANCES
let r_ext_xs = (v(vdd) - v(xs_e)) / i(vxs_e)
let r_ext_xr = (v(vdd) - v(xr_e)) / i(vxr_e)
let r_zero_xs = (v(vdd) - v(xs_z)) / i(vxs_z)
let r_zero_xr = (v(vdd) - v(xr_z)) / i(vxr_z)
let r_cross_xs = (v(vdd) - v(xs_c)) / i(vxs_c)
let r_cross_xr = (v(vdd) - v(xr_c)) / i(vxr_c)
let r_gain_xs = (v(vdd) - v(xs_g)) / i(vxs_g)
let r_gain_xr = (v(vdd) - v(xr_g)) / i(vxr_g)

* GAIN PAIR
let gain_density = 8 * (1 - i(vxs_g) / i(vxr_g))
let gain_path_ohm = r_gain_xs - 26 / 25 * r_gain_xr

* STORED ZERO AGAINST THE EXTERNAL READING
* One count of 256 is R0/2048 = 9.8 ohm.
let zero_ohm = ((r_zero_xs - r_zero_xr) + (r_cross_xs - r_cross_xr)) / 2
let ext_ohm = r_ext_xs - r_ext_xr
let path_ohm = zero_ohm - ext_ohm
let path_counts = path_ohm / 9.8

echo "gain_density = $&gain_density"
echo "gain_path_ohm = $&gain_path_ohm"
echo "path_ohm = $&path_ohm"
echo "path_counts = $&path_counts"
.endc
.end

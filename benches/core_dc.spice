Woomet core: DC operating point, Ir ratio, flip ratio, VREF and VRST
.include "$ROOT/build/netlist/core.spice"

.param x=-0.05

* SUPPLY AND SENSOR
vsupply vdd 0 {vdd}
rsensor vdd sense {20k*(1+x)} tc1=1.5m
rreference vdd ref_top 20k tc1=1.5m
vref_current ref_top ref 0
rswitch_sense sense xs 20
rswitch_ref ref xr 20
cpad_sense sense 0 5p
cpad_ref ref 0 5p

* BIAS CURRENT
ibias vdd ibias 1u
rbias_out vdd ibias 50meg

* INTEGRATOR NODE HELD AT VREF PLUS A STEP
eint int step vref 0 1
vstep step 0 0

* RESET PROBE
irst 0 vrst 0

* DAC CONTROLS
vdsnk dsnk 0 0
vdsnkb dsnkb 0 {vdd}
vdsrc dsrc 0 0
vdsrcb dsrcb 0 {vdd}

* SWAP HELD IN THE FIRST PHASE
vswap swap 0 0

xcore vdd 0 ibias xs xr int vref vrst dsnk dsnkb dsrc dsrcb swap core

* FLIP PAIR PROBE
* The devices of the drawn core are renumbered in its extracted netlist, so the currents of the
* flip pair come from two copies of its device held at the pair's own gate and drain voltages.
* They have their own supply, so that idd stays that of the core.
eflip_supply flip_supply 0 vdd 0 1
eflip_gate flip_gate 0 xcore.xbuffer.fd 0 1
eflip_in flip_in 0 xcore.xbuffer.pf1 0 1
eflip_out flip_out 0 xcore.xbuffer.pf2 0 1
vflip_in flip_in flip_in_drain 0
vflip_out flip_out flip_out_drain 0
xflip_in flip_in_drain flip_gate flip_supply flip_supply sky130_fd_pr__pfet_01v8 L=20 W=120 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xflip_out flip_out_drain flip_gate flip_supply flip_supply sky130_fd_pr__pfet_01v8 L=20 W=120 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

.control
set num_threads=1
save i(vsupply) i(vref_current) i(eint) v(vref) v(vrst) v(vdd) i(vflip_in) i(vflip_out)

* BOTH HALVES ON THEIR DUMPS
op
let value = v(vdd)
set supply = $&value
let value = i(vref_current)
set iref = $&value
let value = i(eint)
set idle = $&value
let value = v(vrst)
set vrst_idle = $&value
let idd = -i(vsupply)*1e6
let flip_error = 100*abs(i(vflip_out)/i(vflip_in) - 1)
echo "flip_error = $&flip_error"
let vref_offset = 1e3*abs(v(vref) - $supply/2)
let vrst_offset = 1e3*(v(vrst) - v(vref))
echo "vref_offset = $&vref_offset"
echo "vrst_offset = $&vrst_offset"
echo "idd = $&idd"

* SINK ON INT
alter vdsnk dc=$supply
alter vdsnkb dc=0
op
let value = $idle - i(eint)
set ir_sink = $&value

* SOURCE ON INT
alter vdsnk dc=0
alter vdsnkb dc=$supply
alter vdsrc dc=$supply
alter vdsrcb dc=0
op
let ir_source = i(eint) - $idle
let ir_error = 100*abs(4*($ir_sink + ir_source)/$iref - 1)
echo "ir_error = $&ir_error"

* INT SWING WITH THE SOURCE ON
let value = i(eint)
set centre = $&value
alter vstep dc=-0.4
op
let delta = 100*abs(i(eint) - $centre)/$iref
set source_down4 = $&delta
alter vstep dc=0.4
op
let delta = 100*abs(i(eint) - $centre)/$iref
set source_up4 = $&delta
alter vstep dc=-0.5
op
let delta = 100*abs(i(eint) - $centre)/$iref
set source_down5 = $&delta
alter vstep dc=0.5
op
let delta = 100*abs(i(eint) - $centre)/$iref
set source_up5 = $&delta

* INT SWING WITH THE SINK ON
alter vstep dc=0
alter vdsnk dc=$supply
alter vdsnkb dc=0
alter vdsrc dc=0
alter vdsrcb dc=$supply
op
let value = i(eint)
set centre = $&value
alter vstep dc=-0.4
op
let delta = 100*abs(i(eint) - $centre)/$iref
set sink_down4 = $&delta
alter vstep dc=0.4
op
let delta = 100*abs(i(eint) - $centre)/$iref
set sink_up4 = $&delta
alter vstep dc=-0.5
op
let delta = 100*abs(i(eint) - $centre)/$iref
set sink_down5 = $&delta
alter vstep dc=0.5
op
let delta = 100*abs(i(eint) - $centre)/$iref
set sink_up5 = $&delta
compose within_04 values $source_down4 $source_up4 $sink_down4 $sink_up4
compose within_05 values $source_down5 $source_up5 $sink_down5 $sink_up5
let rout_error = vecmax(within_04)
let swing_error = vecmax(within_05)
echo "rout_error = $&rout_error"
echo "swing_error = $&swing_error"
alter vstep dc=0

* VRST LOADED BOTH WAYS
alter vdsnk dc=0
alter vdsnkb dc=$supply
alter irst dc=1.5u
op
let value = v(vrst)
set vrst_up = $&value
alter irst dc=-1.5u
op
let value = v(vrst)
compose vrst_values values $vrst_up $&value
let vrst_move = 1e3*vecmax(abs(vrst_values - $vrst_idle))
echo "vrst_move = $&vrst_move"
.endc
.end

* Woomet readout channel above the leaf cells
.include "$ROOT/build/netlist/core.spice"
.include "$ROOT/spice/window_counter.spice"

.subckt woomet_channel VDD VSS SENSE REF IBIAS CLK RST TEST_ZERO TEST_GAIN BIT
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE10 CODE11 CODE12 CODE13 CODE14 VALID

* SENSOR SELECTION AND INPUT CORE
xpairs VDD VSS SENSE REF XS XR TEST_ZERO TEST_GAIN test_pairs
xcore VDD VSS IBIAS XS XR INT VREF VRST DSNK DSNKB DSRC DSRCB SWAP core

* MODULATOR
xintegrator VDD VSS INT VRST RST integrator
xcomparator VDD VSS INT VREF PHI1 PHI1B PHI2 PHI2B RST BIT DSNK DSNKB DSRC DSRCB comparator
xclock VDD VSS CLK PHI1 PHI1B PHI2 PHI2B clock_gen

* WINDOW COUNTER
xcounter VDD VSS CLK RST BIT TEST_ZERO TEST_GAIN
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE10 CODE11 CODE12 CODE13 CODE14 VALID
+ SWAP window_counter_ana

* WIRE LOADS
* Routes between the blocks, one capacitor a net; each block's own wiring is in its extraction.
* These first estimates are kept, because every route of the floorplan (make layout prints them,
* half perimeter of the pins at 0.087 fF/um of metal3) comes to less.
cwire_xs XS VSS 100f
cwire_xr XR VSS 100f
cwire_int INT VSS 60f
cwire_vref VREF VSS 30f
cwire_vrst VRST VSS 30f
cwire_dsnk DSNK VSS 25f
cwire_dsnkb DSNKB VSS 25f
cwire_dsrc DSRC VSS 25f
cwire_dsrcb DSRCB VSS 25f
cwire_phi1 PHI1 VSS 20f
cwire_phi1b PHI1B VSS 20f
cwire_phi2 PHI2 VSS 20f
cwire_phi2b PHI2B VSS 20f
cwire_clk CLK VSS 30f
cwire_rst RST VSS 40f
cwire_swap SWAP VSS 40f
cwire_bit BIT VSS 15f
.ends woomet_channel

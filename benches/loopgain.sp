surcap loopgain: preamp in its auto-zero loop on the array, voltage-injection probe

.include design/spice/comp_core.sp
.include design/spice/cdac.sp
.include design/spice/vcmhold.sp

* Break the loop at the preamp's inverting gate
* The probe sits between the top plate and the gate, which the level above
* joins. The gate side is a few tens of fF and the top plate is the whole
* array, so voltage injection alone reads the loop gain there.

* Supplies and references through their port impedances
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vcm_src vcm_src 0 {vcm}
rcm vcm_src vcm 10k
xvcm vdd 0 vcm vdd azb azd vcmp vcml vcmhold
iib 0 ibias 10u
rib ibias 0 10meg
cib ibias 0 1p
xbias vdd 0 ibias vbn vbp vcasp vcasn bias

* Tracking state: az closed, no equalize, latch in reset
vazb azb 0 0
vazd azd 0 {vdd}
veqb eqb 0 {vdd}
vlclk lclk 0 0

* Array on the input, bottom plates through closed unit TGs
vin_src vin_src 0 {vref/2}
rin vin_src vin 500
vtrk trk 0 {vdd}
vtrkb trkb 0 0
vrefb refb 0 {vdd}
vzero zero 0 0
xs9_0 vdd 0 vin vref b9 trk trkb refb zero bpsw
xs9_1 vdd 0 vin vref b9 trk trkb refb zero bpsw
xs9_2 vdd 0 vin vref b9 trk trkb refb zero bpsw
xs9_3 vdd 0 vin vref b9 trk trkb refb zero bpsw
xs9_4 vdd 0 vin vref b9 trk trkb refb zero bpsw
xs9_5 vdd 0 vin vref b9 trk trkb refb zero bpsw
xs9_6 vdd 0 vin vref b9 trk trkb refb zero bpsw
xs9_7 vdd 0 vin vref b9 trk trkb refb zero bpsw
xslo_0 vdd 0 vin vref blo trk trkb refb zero bpsw
xslo_1 vdd 0 vin vref blo trk trkb refb zero bpsw
xslo_2 vdd 0 vin vref blo trk trkb refb zero bpsw
xslo_3 vdd 0 vin vref blo trk trkb refb zero bpsw
xslo_4 vdd 0 vin vref blo trk trkb refb zero bpsw
xslo_5 vdd 0 vin vref blo trk trkb refb zero bpsw
xslo_6 vdd 0 vin vref blo trk trkb refb zero bpsw
xslo_7 vdd 0 vin vref blo trk trkb refb zero bpsw
vref_src vref 0 {vref}
xdac top b9 blo blo blo blo blo blo blo blo blo blo 0 cdac
* Route from the array to comp_core
cw_top top 0 5f

* Core with the probe in the loop
vprobe top inn dc 0 ac 1
xcore vdd 0 top inn vcmp vcml lclk azb azd eqb vbn vbp vcasp vcasn outp outn comp_core
cl_outp outp 0 5f
cl_outn outn 0 5f

.ac dec 40 1 10g

.control
set num_threads=1
run
let loop = -v(top)/v(inn)
let mag_db = db(loop)
let phase_deg = 180*cph(loop)/pi
meas ac f_unity when mag_db=0 fall=1
meas ac phase_unity find phase_deg at=f_unity
* At 1 Hz the array is an open circuit and the loop gain is the preamp's own
meas ac dc_gain_db find mag_db at=1
let pm_deg = 180 + phase_unity
let f_unity_mhz = f_unity/1e6
print pm_deg f_unity_mhz dc_gain_db
.endc
.end

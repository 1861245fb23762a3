surcap noise: comparator input-referred noise, an estimate from .noise

.include design/spice/comp_core.sp
.include design/spice/cdac.sp
.include design/spice/vcmhold.sp

* ngspice has no periodic noise analysis, so the comparator's noise is an
* estimate from two .noise runs, one in each state of the core. The total is
* the noise stored on the array when az opens plus the open preamp's noise
* over its integration window, weighted by the auto-zero factor of the worst
* decision. The input network's share of the stored noise is printed apart.

* Sampling state: az closed, array on the input
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vcm_src vcm_src 0 {vcm}
rcm vcm_src vcm 10k
xvcm vdd 0 vcm vdd azb azd vcmp vcml vcmhold
iib 0 ibias 10u
rib ibias 0 10meg
cib ibias 0 1p
xbias vdd 0 ibias vbn vbp vcasp vcasn bias

vazb azb 0 0
vazd azd 0 {vdd}
veqb eqb 0 {vdd}
vlclk lclk 0 0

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

* The probe is a source in series with the preamp's inverting gate, so the
* .ac run reads the loop's transfer of gate-referred noise to the array.
vprobe inn top dc 0 ac 1
xcore vdd 0 top inn vcmp vcml lclk azb azd eqb vbn vbp vcasp vcasn outp outn comp_core
cl_outp outp 0 5f
cl_outn outn 0 5f

* Read the stored charge across the array, less the held reference
* Opening az freezes the charge between the top plate and the bottom plates
* (b9 and blo, 512 units each). The top and bottom plates moving together
* above the loop's bandwidth store nothing, so the sampled noise is read
* across the array, not on the top plate against ground. The top plate's few
* tens of fF to ground are left out (about 2% of the array). vcmp is held at
* the same instant, and the preamp compares the top plate with it, so its
* held noise is subtracted: the part of it that the loop follows cancels.
ehalf half 0 blo 0 0.5
ebot bot half b9 0 0.5
eref botref bot vcmp 0 1

* Decision state: az and equalize open, the preamp integrating on pout
* The open copy has its own supplies, bias and filters, so that no source is
* shared between the two states.
vsup_o vdd_o_src 0 {vdd}
rsup_o vdd_o_src vdd_o 1
vcm_src_o vcm_src_o 0 {vcm}
rcm_o vcm_src_o vcm_o 10k
xvcm_o vdd_o 0 vcm_o vdd_o azb_o azd_o vcmp_o vcml_o vcmhold
iib_o 0 ibias_o 10u
rib_o ibias_o 0 10meg
cib_o ibias_o 0 1p
xbias_o vdd_o 0 ibias_o vbn_o vbp_o vcasp_o vcasn_o bias

vazb_o azb_o 0 {vdd}
vazd_o azd_o 0 0
veqb_o eqb_o 0 {vdd}
vlclk_o lclk_o 0 0

* The top plate and the gate are joined as in the converter. The array is an
* AC ground for them while the preamp decides, so the drive source stands in
* for it.
xcore_o vdd_o 0 gate_o gate_o vcmp_o vcml_o lclk_o azb_o azd_o eqb_o vbn_o vbp_o vcasp_o vcasn_o outp_o outn_o comp_core
cl_outp_o outp_o 0 5f
cl_outn_o outn_o 0 5f

* Hold pout and pref at their levels in DC only
* The noiseless 1 Gohm from pout to the gate sets the auto-zero level, and the
* 1 F capacitor makes the gate follow the drive source at every analysed
* frequency. pref rests at vcml the same way. Bench elements only.
rhold xcore_o.pout gate_o 1g noisy=0
chold gate_o drive_o 1
vdrive_o drive_o 0 dc 0 ac 1 pwl(0 0 1n 0 1.1n 1m)
rhold_ref xcore_o.pref vcml_o 1g noisy=0

* Hold vcmp at its level in DC only, as its open hold switch does
rhold_cm vcmp_o vcm_o 1g noisy=0

.control
set num_threads=1

* Timing at 8 MHz
* The preamp integrates the residue for about 54 ns, from the end of the
* equalize pulse to the strobe. The ten decisions come 125 ns to 1250 ns
* after the sampling instant.
let window = 54n
let period = 125n
let decisions = 10
let sampled_from = 100k

* One grid for every analysis, with the edges of each cell
let per_decade = 200
let half_cell = 10^(0.5/per_decade)

* Run the sampling state with each device's share
noise v(top,botref) vprobe dec $&per_decade 1k 10g 1
set closed_totals = $curplot
setplot previous
set closed = $curplot

* Check that every poly resistor makes noise
* The bias filter is the extraction's four segments (X1, X14, X16, X17).
setplot $closed_totals
foreach poly xbias.x1 xbias.x14 xbias.x16 xbias.x17 xvcm.xrcmp xvcm.xrcml
  let poly_noise = "onoise_total_r.{$poly}.x0.rbody"
  echo "poly resistor $poly: $&poly_noise V rms on the array"
  if poly_noise le 0
    echo "error: the poly resistor $poly is silent in .noise"
    let void_the_run = no_such_vector
  end
end

* Split off the input network
* The 500 ohm source and the unit TGs set the array's own sampled noise,
* which the converter's SNDR budget holds.
setplot $closed
let f = frequency
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
* Every device of the extracted bpsw belongs to the network. The names are
* the extraction's (X0 to X8 in drawn order), so a redrawn switch or a
* schematic run voids the run here rather than leaving a device out.
let s_net = onoise_rin^2
foreach sw xs9_0 xs9_1 xs9_2 xs9_3 xs9_4 xs9_5 xs9_6 xs9_7 xslo_0 xslo_1 xslo_2 xslo_3 xslo_4 xslo_5 xslo_6 xslo_7
  foreach device x0.msky130_fd_pr__nfet_01v8_lvt x1.msky130_fd_pr__pfet_01v8_lvt x2.msky130_fd_pr__pfet_01v8_lvt x3.msky130_fd_pr__pfet_01v8_lvt x4.msky130_fd_pr__nfet_01v8 x5.msky130_fd_pr__nfet_01v8_lvt x6.msky130_fd_pr__pfet_01v8_lvt x7.msky130_fd_pr__pfet_01v8_lvt x8.msky130_fd_pr__pfet_01v8_lvt
    let s_net = s_net + "onoise.m.{$sw}.{$device}"^2
  end
end
let s_comp = onoise_spectrum^2 - s_net

* Integrate the stored noise
* The sampled part starts at 100 kHz. Below that the stored noise is
* removed again at every decision (the auto-zero factor is under 0.6 even at
* the last one). The input network's part is never removed.
let g = s_comp*(f ge sampled_from)
let sampled_sq = mean(0.5*(g[1,n-1] + g[0,n-2])*df)*(n-1)
let g = s_net
let input_network_sq = mean(0.5*(g[1,n-1] + g[0,n-2])*df)*(n-1)
let g = s_comp
let stored_sq = mean(0.5*(g[1,n-1] + g[0,n-2])*df)*(n-1)

* Read the loop's transfer from the gate to the array
ac dec $&per_decade 1k 10g
set loop = $curplot
let t_re = real(v(top) - v(botref))
let t_im = imag(v(top) - v(botref))

* Run the decision state, referred to the gate
noise v(xcore_o.pout,xcore_o.pref) vdrive_o dec $&per_decade 1k 10g
setplot previous
set open = $curplot
let f = frequency
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let fa = f/half_cell
let fb = f*half_cell
let s_gate = inoise_spectrum^2
let n_closed = length({$closed}.frequency)
let n_loop = length({$loop}.frequency)
if n_closed ne n
  echo "error: the two noise runs have different grids"
  let void_the_run = no_such_vector
end
if n_loop ne n
  echo "error: the ac and noise runs have different grids"
  let void_the_run = no_such_vector
end

* Weight by the integration window
let x = pi*f*window
let w = sin(x)/x
let s_win = s_gate*w^2

* Weight each decision by the auto-zero factor
* Both oscillating factors are averaged over each grid cell, since they
* swing faster than the grid above about 20 MHz.
* The factor 4 sin^2(pi f dt) already holds one copy of the stored noise
* (through the window, not the loop), so the total counts the preamp's
* stored noise twice above about 1 MHz. The correlated figure subtracts the
* stored sample from the window's mean instead, and is printed beside it.
let decision_sq = 0
let correlated_sq = 0
let worst_ns = 0
let k = 1
while k le decisions
  let dt = k*period
  let az = 2 - (sin(2*pi*fb*dt) - sin(2*pi*fa*dt))/(pi*dt*(fb - fa))
  let g = s_win*az
  let d_sq = mean(0.5*(g[1,n-1] + g[0,n-2])*df)*(n-1)
  if d_sq gt decision_sq
    let decision_sq = d_sq
    let worst_ns = 1e9*dt
  end

  let delay = dt - window/2
  let c_avg = (sin(2*pi*fb*delay) - sin(2*pi*fa*delay))/(2*pi*delay*(fb - fa))
  let s_avg = (cos(2*pi*fa*delay) - cos(2*pi*fb*delay))/(2*pi*delay*(fb - fa))
  let g = s_win + 2*s_gate*w*({$loop}.t_re*c_avg + {$loop}.t_im*s_avg)
  let c_sq = {$closed}.stored_sq + mean(0.5*(g[1,n-1] + g[0,n-2])*df)*(n-1)
  if c_sq gt correlated_sq
    let correlated_sq = c_sq
  end
  let k = k + 1
end

* Measure the gain at the strobe for a 1 mV step on the gate
* The latch's own noise is divided by this gain and is left out of the total.
* Gear integration: trapezoidal steps failed as "timestep too small" at the
* last time point at ss_cold in one mismatch draw, with nothing moving.
option method=gear
tran 0.05n 56n
meas tran pout_start find v(xcore_o.pout) at=1n
meas tran pout_strobe find v(xcore_o.pout) at=55n
let strobe_gain = abs(pout_strobe - pout_start)/1m

* Report in mV rms
let sampled_mv_rms = 1000*sqrt({$closed}.sampled_sq)
let input_network_mv_rms = 1000*sqrt({$closed}.input_network_sq)
let decision_mv_rms = 1000*sqrt({$open}.decision_sq)
let noise_mv_rms = sqrt(sampled_mv_rms^2 + decision_mv_rms^2)
let correlated_mv_rms = 1000*sqrt({$open}.correlated_sq)
let worst_ns = {$open}.worst_ns
echo "worst decision $&worst_ns ns after sampling"
print sampled_mv_rms input_network_mv_rms decision_mv_rms noise_mv_rms correlated_mv_rms strobe_gain
.endc
.end

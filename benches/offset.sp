surcap offset: comparator trip point after auto-zero, bisected on the MSB trial

.include benches/comp_fixture.sp
.include design/spice/comp_core.sp
.include design/spice/ctlgen.sp
.include design/spice/drivers.sp
.include design/spice/vcmhold.sp
.include design/spice/cdac.sp

* Time 0 is c3 rise of the converter: az opens at c5 rise (250 ns), the MSB
* trial goes on at c5 fall (312.5 ns) and the latch strobes at c6 rise
* (375 ns). Controls switch 0.5 ns after their clock edge, as the logic's
* outputs do.
.param dvin=0

vsup vdd_src 0 {vdd}
rsup vdd_src vdd_l 1
lsup vdd_l vdd 1n
.include benches/ports.sp

vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rclk clk_src clk 50
vaz az 0 pwl(0 {vdd} 250.5n {vdd} 250.7n 0)
vtrk track 0 pwl(0 {vdd} 313n {vdd} 313.2n 0)
vdhi dac_hi 0 pwl(0 0 313n 0 313.2n {vdd})
vdlo dac_lo 0 0
vstb strobe 0 pwl(0 0 375n 0 376n {vdd})

vin_src vin_src 0 {vref/2+dvin}
rin vin_src vin 500

xfix vdd 0 vin vref vcm ibias clk az track dac_hi dac_lo strobe comp top comp_fixture
ccomp comp 0 5f

.options klu
.tran 5n 390n

.control
set num_threads=1

* Bisect the input about vref/2, one fixed set of devices throughout
* Each run sets the input with alter, which keeps the netlist and its
* devices as parsed. alterparam would need a reset, which parses the
* netlist again and, with the kit's mismatch statements, takes about a
* third of a run. The altered value is a vector, so it keeps full precision.
* The search ends on the cell of an 11-step bisection of +-10 mV. After the
* middle point it first tries the grid point 1/16 of the window away on the
* trip's side (0.625 mV): when the trip lies inside, that one run stands for
* the four bisection steps down to it, and otherwise the bisection goes on
* from the middle point and takes that run's result when it reaches the
* point again. Either way the comparator, which is monotonic in the input,
* gives the same cell.
* Results live in the constants plot, which every tran plot can see
let vhalf = 0.5*@vsup[dc]
let vin_half = @vin_src[dc]
let v_in = vin_half
let lo = -10m
let hi = 10m
let step = 0
let top_first = 0
let offset_mv = 0
let mid = 0
let high = 0
let probe_x = 20m
let probe_high = 0
while step lt 11
  let mid = (lo + hi)/2
  if mid = probe_x
    let high = probe_high
    echo "step $&step: dvin $&mid, taken from the probe run"
  else
    let v_in = vin_half + mid
    alter vin_src dc = v_in
    tran 5n 390n
    meas tran v_comp find v(comp) at=388n
    meas tran v_top find v(top) at=249n
    if step = 0
      let top_first = v_top
    end
    let high = v_comp gt vhalf
    echo "step $&step: dvin $&mid, comp $&v_comp"
  end
  if high = 1
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
  if step = 1
    if high = 1
      let probe_x = lo/16
    else
      let probe_x = hi/16
    end
    let v_in = vin_half + probe_x
    alter vin_src dc = v_in
    tran 5n 390n
    meas tran v_comp find v(comp) at=388n
    let probe_high = v_comp gt vhalf
    echo "probe: dvin $&probe_x, comp $&v_comp"
    * Unless the trip lies beyond the grid point, the steps down to it are known
    if probe_high ne high
      if high = 1
        let lo = probe_x
      else
        let hi = probe_x
      end
      let step = 5
    end
  end
end
let offset_mv = 1000*(lo + hi)/2

* Repeat the first step: the devices must be the same ones
* It reads the top plate at 249 ns: every step before the clock's breakpoint
* at 250 ns is that of the full run, so it runs only to 251 ns.
let v_in = vin_half
alter vin_src dc = v_in
tran 5n 251n
meas tran v_top_repeat find v(top) at=249n
let repeat_uv = 1e6*abs(v_top_repeat - top_first)
if repeat_uv gt 0.001
  echo "error: a repeated step drew other devices"
  let void_the_run = no_such_vector
end

print offset_mv repeat_uv
.endc
.end

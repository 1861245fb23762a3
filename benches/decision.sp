surcap decision: 0.5 mV residue after a full-scale opposite decision, both signs

.include benches/comp_fixture.sp
.include design/spice/comp_core.sp
.include design/spice/ctlgen.sp
.include design/spice/drivers.sp
.include design/spice/vcmhold.sp
.include design/spice/cdac.sp

* Time 0 is c3 rise of the converter. az opens at c5 rise (250 ns); at c5
* fall (312.5 ns) the array takes its first trial level, which the latch
* decides at c6 rise (375 ns). At c6 fall (437.5 ns) the array steps to the
* MSB trial, the residue edge. The second strobe comes sdel after that edge.
* Controls switch 0.5 ns after their clock edge. The routed logic takes up
* to 3.0 ns at the slow corner (doc/flow.rst), which these fixtures leave out.
*   dvin        input above vref/2
*   hi0, lo0    first trial: MSB half and lower half on vref (1) or vss (0)
*   hi1, lo1    second trial, from the residue edge
*   sdel        strobe delay after the residue edge
* The parameters give the sources' starting waveforms. The control section
* writes every run's input, trials and strobe over them with alter.
.param dvin=0 hi0=1 lo0=0 hi1=1 lo1=0 sdel=62.5n

vsup vdd_src 0 {vdd}
rsup vdd_src vdd_l 1
lsup vdd_l vdd 1n
.include benches/ports.sp

vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rclk clk_src clk 50
vaz az 0 pwl(0 {vdd} 250.5n {vdd} 250.7n 0)
vtrk track 0 pwl(0 {vdd} 313n {vdd} 313.2n 0)
vdhi dac_hi 0 pwl(0 0 313n 0 313.2n {hi0*vdd} 438n {hi0*vdd} 438.2n {hi1*vdd})
vdlo dac_lo 0 pwl(0 0 313n 0 313.2n {lo0*vdd} 438n {lo0*vdd} 438.2n {lo1*vdd})
* First strobe at c6 rise, reset at c6 fall, second strobe sdel after the edge
vstb strobe 0 pwl(0 0 375n 0 376n {vdd} 437.5n {vdd} 438.5n 0
+ {437.5n+sdel} 0 {438.5n+sdel} {vdd})

vin_src vin_src 0 {vref/2+dvin}
rin vin_src vin 500

xfix vdd 0 vin vref vcm ibias clk az track dac_hi dac_lo strobe comp top comp_fixture
ccomp comp 0 5f

.options klu
.tran 5n 530n

.control
set num_threads=1

* Each run sets the input and the controls with alter, which keeps the
* netlist and its devices as parsed. alterparam would need a reset, which
* parses the netlist again and, with the kit's mismatch statements, takes
* about a third of a run. The altered values are vectors, so they keep
* full precision.

* Results live in the constants plot, which every tran plot can see
let lo = 0
let hi = 0
let mid = 0
let step = 0
let trip = 0
let case = 0
let want = 0
let first_ok = 0
let right = 0
let ok = 0
let t_case = 0
let t_dec_ns = 0
let trip_mv = 0
let settled = 0
let pass = 0
let check = 0
let later = 0
let probe_x = 0
let probe_high = 0
let high = 0
let t_read = 0
let t_end = 0
let t_cross_hi = 0
let t_cross_latest = 0

* The deck's values, read from its sources before any run
let vd = @vsup[dc]
let vhalf = 0.5*vd
let vin_half = @vin_src[dc]
let v_in = vin_half
* First strobe at c6 rise, reset at c6 fall, second strobe sdel after the
* edge: stb[10] and stb[12] are the second strobe's corners
let stb = vector(14)
let stb[0] = 0
let stb[1] = 0
let stb[2] = 375n
let stb[3] = 0
let stb[4] = 376n
let stb[5] = vd
let stb[6] = 437.5n
let stb[7] = vd
let stb[8] = 438.5n
let stb[9] = 0
let stb[10] = 437.5n + 62.5n
let stb[11] = 0
let stb[12] = 438.5n + 62.5n
let stb[13] = vd
let dhi = vector(10)
let dhi[0] = 0
let dhi[1] = 0
let dhi[2] = 313n
let dhi[3] = 0
let dhi[4] = 313.2n
let dhi[5] = vd
let dhi[6] = 438n
let dhi[7] = vd
let dhi[8] = 438.2n
let dhi[9] = vd
let dlo = vector(10)
let dlo[0] = 0
let dlo[1] = 0
let dlo[2] = 313n
let dlo[3] = 0
let dlo[4] = 313.2n
let dlo[5] = 0
let dlo[6] = 438n
let dlo[7] = 0
let dlo[8] = 438.2n
let dlo[9] = 0

* Trip point: the MSB trial decided at c6 rise, bisected on the input
* The search ends on the cell of an 11-step bisection of +-10 mV. After the
* middle point it first tries the grid point 1/16 of the window away on the
* trip's side (0.625 mV): when the trip lies inside, that one run stands for
* the four bisection steps down to it, and otherwise the bisection goes on
* from the middle point and takes that run's result when it reaches the
* point again. Either way the comparator, which is monotonic in the input,
* gives the same cell.
* First trial: MSB half on vref, lower half on vss; second trial the same
alter @vdhi[pwl] = dhi
alter @vdlo[pwl] = dlo
alter @vstb[pwl] = stb
let lo = -10m
let hi = 10m
let step = 0
let probe_x = 20m
let probe_high = 0
while step lt 11
  let mid = (lo + hi)/2
  if mid = probe_x
    let high = probe_high
  else
    let v_in = vin_half + mid
    alter vin_src dc = v_in
    tran 5n 400n
    meas tran v_comp find v(comp) at=398n
    let high = v_comp gt vhalf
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
    tran 5n 400n
    meas tran v_comp find v(comp) at=398n
    let probe_high = v_comp gt vhalf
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
let trip = (lo + hi)/2
let trip_mv = 1000*trip
echo "trip point $&trip_mv mV above vref/2"

* Case 1: all of the array on vref first (comp = 0), then the MSB trial
* with the input 0.5 mV above the trip point (comp = 1).
* Case 2, its mirror: the array on vss first (comp = 1), then the MSB
* trial 0.5 mV below the trip point (comp = 0).
let case = 1
while case lt 3
  if case = 1
    let dhi[5] = vd
    let dhi[7] = vd
    let dlo[5] = vd
    let dlo[7] = vd
    let mid = trip + 0.5m
    let want = 1
  else
    let dhi[5] = 0
    let dhi[7] = 0
    let dlo[5] = 0
    let dlo[7] = 0
    let mid = trip - 0.5m
    let want = 0
  end
  alter @vdhi[pwl] = dhi
  alter @vdlo[pwl] = dlo
  let v_in = vin_half + mid
  alter vin_src dc = v_in

  * The latest strobe must give the right bit, after a right first decision
  let stb[10] = 437.5n + 62.5n
  let stb[12] = 438.5n + 62.5n
  alter @vstb[pwl] = stb
  tran 5n 530n
  meas tran v_first find v(comp) at=436n
  meas tran v_last find v(comp) at=525n
  let first_ok = 0
  if want = 1
    if v_first lt vhalf
      let first_ok = 1
    end
    let right = v_last gt vhalf
  else
    if v_first gt vhalf
      let first_ok = 1
    end
    let right = v_last lt vhalf
  end
  if first_ok = 0
    echo "error: case $&case: the full-scale first decision is wrong"
    let void_the_run = no_such_vector
  end
  if right = 1
    if want = 1
      meas tran t_cross when v(comp)=$&vhalf rise=1 td=438n
    else
      meas tran t_cross when v(comp)=$&vhalf fall=1 td=438n
    end
    let t_cross_latest = t_cross
    let t_cross_hi = t_cross
  end

  if right = 0
    echo "case $&case: wrong at the latest strobe"
    let t_case = 1000
  else
    * Earliest strobe that gives the right bit 25 ns after it, then the
    * right bit at four later strobes spread up to 62.5 ns. A wrong bit at
    * one of them means the bisection stopped on a strobe that the latch
    * offset decided, so the search starts again above that strobe.
    * Each run ends 1 ns after its reading. The run that moves the upper end
    * keeps its SR latch crossing, so the earliest right strobe needs no
    * run of its own.
    let lo = 2n
    let hi = 62.5n
    let settled = 0
    let pass = 0
    while pass lt 3
      let step = 0
      while step lt 7
        let mid = (lo + hi)/2
        let stb[10] = 437.5n + mid
        let stb[12] = 438.5n + mid
        alter @vstb[pwl] = stb
        let t_read = 437.5n + mid + 25n
        let t_end = t_read + 1n
        tran 5n $&t_end
        meas tran v_read find v(comp) at=$&t_read
        if want = 1
          let ok = v_read gt vhalf
        else
          let ok = v_read lt vhalf
        end
        if ok = 1
          let hi = mid
          if want = 1
            meas tran t_cross when v(comp)=$&vhalf rise=1 td=438n
          else
            meas tran t_cross when v(comp)=$&vhalf fall=1 td=438n
          end
          let t_cross_hi = t_cross
        else
          let lo = mid
        end
        let step = step + 1
      end

      let settled = 1
      let check = 1
      while check lt 5
        let later = hi + check*(62.5n - hi)/5
        let stb[10] = 437.5n + later
        let stb[12] = 438.5n + later
        alter @vstb[pwl] = stb
        let t_read = 437.5n + later + 25n
        let t_end = t_read + 1n
        tran 5n $&t_end
        meas tran v_read find v(comp) at=$&t_read
        if want = 1
          let ok = v_read gt vhalf
        else
          let ok = v_read lt vhalf
        end
        if ok = 0
          echo "case $&case: wrong bit at strobe $&later s, after a right one at $&hi s"
          let settled = 0
          let lo = later
          let hi = 62.5n
          let t_cross_hi = t_cross_latest
          break
        end
        let check = check + 1
      end
      if settled = 1
        break
      end
      let pass = pass + 1
    end

    if settled = 0
      echo "case $&case: no strobe delay after which every strobe gives the right bit"
      let t_case = 1000
    else
      * At the earliest right strobe, the time from the residue edge to the
      * SR latch output crossing mid-supply: strobe delay plus latch and SR
      let t_case = 1e9*(t_cross_hi - 437.5n)
      echo "case $&case: earliest strobe $&hi s, comp at $&t_case ns"
    end
  end
  if t_case gt t_dec_ns
    let t_dec_ns = t_case
  end
  let case = case + 1

  * A case that never resolves sets the figure, so the other need not run
  if t_dec_ns = 1000
    break
  end
end

print trip_mv t_dec_ns
.endc
.end

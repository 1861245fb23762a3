surcap offset history: trip point after four full-scale conversions

.include benches/comp_fixture.sp
.include design/spice/comp_core.sp
.include design/spice/ctlgen.sp
.include design/spice/drivers.sp
.include design/spice/vcmhold.sp
.include design/spice/cdac.sp

* Time 0 is c0 rise of the first of four conversions, 2 us apart. The fifth
* conversion, at 8 us, is the offset bench's: az opens at c5 rise, the MSB
* trial goes on at c5 fall and the latch strobes once at c6 rise. The
* control waveforms are written by the control section.
vsup vdd_src 0 {vdd}
rsup vdd_src vdd_l 1
lsup vdd_l vdd 1n
.include benches/ports.sp

vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rclk clk_src clk 50
vaz az 0 pwl(0 {vdd} 1 {vdd})
vtrk track 0 pwl(0 {vdd} 1 {vdd})
vdhi dac_hi 0 pwl(0 0 1 0)
vdlo dac_lo 0 0
vstb strobe 0 pwl(0 0 1 0)

vin_src vin_src 0 pwl(0 0 1 0)
rin vin_src vin 500

xfix vdd 0 vin vref vcm ibias clk az track dac_hi dac_lo strobe comp top comp_fixture
ccomp comp 0 5f

.options klu
.tran 5n 8.765u
.save v(comp) v(top) v(vdd) v(xfix.vcml)

.control
set num_threads=1

* Results live in the constants plot, which every tran plot can see
let vd = @vsup[dc]
let vhalf = 0.5*vd
let vin_half = 0.5*@vref_src[dc]
let t_last = 8u
let t_read = t_last + 763n
let t_stop = t_last + 765n
let order = 0
let k = 0
let j = 0
let n = 0
let t_c = 0
let t_s = 0
let lo = 0
let hi = 0
let mid = 0
let step = 0
let high = 0
let probe_x = 0
let probe_high = 0
let trip_mv = 0
let trip_lows_last_mv = 0
let trip_highs_last_mv = 0
let vcml_excursion_mv = 0
let vcml_worst_mv = 0
let vcml_highs_last_mv = 0
let vcml_lows_last_mv = 0

* History controls
* Each history conversion tracks its input, then holds the MSB trial for
* all ten strobes, so every decision drives the preamp to the same side.
* A real conversion's later residues are smaller, so this overstates the
* equalize charge.
let az = vector(38)
let trk = vector(38)
let dhi = vector(38)
let n = 0
let az[0] = 0
let az[1] = vd
let trk[0] = 0
let trk[1] = vd
let dhi[0] = 0
let dhi[1] = 0
let n = 2
let k = 0
while k lt 5
  let t_c = k*2u
  if k gt 0
    let az[n] = t_c + 0.5n
    let az[n+1] = 0
    let az[n+2] = t_c + 0.7n
    let az[n+3] = vd
    let trk[n] = t_c + 0.5n
    let trk[n+1] = 0
    let trk[n+2] = t_c + 0.7n
    let trk[n+3] = vd
    let dhi[n] = t_c + 0.5n
    let dhi[n+1] = vd
    let dhi[n+2] = t_c + 0.7n
    let dhi[n+3] = 0
    let n = n + 4
  end
  let az[n] = t_c + 625.5n
  let az[n+1] = vd
  let az[n+2] = t_c + 625.7n
  let az[n+3] = 0
  let trk[n] = t_c + 688n
  let trk[n+1] = vd
  let trk[n+2] = t_c + 688.2n
  let trk[n+3] = 0
  let dhi[n] = t_c + 688n
  let dhi[n+1] = 0
  let dhi[n+2] = t_c + 688.2n
  let dhi[n+3] = vd
  let n = n + 4
  let k = k + 1
end
alter @vaz[pwl] = az
alter @vtrk[pwl] = trk
alter @vdhi[pwl] = dhi

* Strobes at c6 to c15 rise of each history conversion, one at c6 of the last
let stb = vector(326)
let stb[0] = 0
let stb[1] = 0
let n = 2
let k = 0
while k lt 4
  let j = 0
  while j lt 10
    let t_s = k*2u + 750n + j*125n
    let stb[n] = t_s
    let stb[n+1] = 0
    let stb[n+2] = t_s + 1n
    let stb[n+3] = vd
    let stb[n+4] = t_s + 62.5n
    let stb[n+5] = vd
    let stb[n+6] = t_s + 63.5n
    let stb[n+7] = 0
    let n = n + 8
    let j = j + 1
  end
  let k = k + 1
end
let stb[n] = t_last + 750n
let stb[n+1] = 0
let stb[n+2] = t_last + 751n
let stb[n+3] = vd
alter @vstb[pwl] = stb

* Input: two conversions at 0 V and two at vref, in either order, then the
* offset bench's input, each stepped 20 ns ahead of its c0
let vin = vector(16)
let order = 0
while order lt 2
  let vin[0] = 0
  let vin[2] = 2u - 20n
  let vin[4] = 2u - 19n
  let vin[6] = 4u - 20n
  let vin[8] = 4u - 19n
  let vin[10] = 8u - 20n
  let vin[12] = 8u - 19n
  let vin[14] = 9u
  if order = 0
    let vin[1] = 0
    let vin[3] = 0
    let vin[5] = 0
    let vin[7] = 0
    let vin[9] = 2*vin_half
    let vin[11] = 2*vin_half
  else
    let vin[1] = 2*vin_half
    let vin[3] = 2*vin_half
    let vin[5] = 2*vin_half
    let vin[7] = 2*vin_half
    let vin[9] = 0
    let vin[11] = 0
  end

  * Bisect as the offset bench does, middle point and probe first
  let lo = -10m
  let hi = 10m
  let step = 0
  let probe_x = 20m
  let probe_high = 0
  let vcml_worst_mv = 0
  while step lt 11
    let mid = (lo + hi)/2
    if mid = probe_x
      let high = probe_high
    else
      let vin[13] = vin_half + mid
      let vin[15] = vin_half + mid
      alter @vin_src[pwl] = vin
      tran 5n $&t_stop
      meas tran v_comp find v(comp) at=$&t_read
      let high = v_comp gt vhalf
      let vcml_excursion_mv = 1000*vecmax(abs(v(xfix.vcml) - v(xfix.vcml)[0]))
      if vcml_excursion_mv gt vcml_worst_mv
        let vcml_worst_mv = vcml_excursion_mv
      end
      echo "order $&order, step $&step: dvin $&mid, comp $&v_comp"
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
      let vin[13] = vin_half + probe_x
      let vin[15] = vin_half + probe_x
      alter @vin_src[pwl] = vin
      tran 5n $&t_stop
      meas tran v_comp find v(comp) at=$&t_read
      let probe_high = v_comp gt vhalf
      echo "order $&order, probe: dvin $&probe_x, comp $&v_comp"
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
  let trip_mv = 1000*(lo + hi)/2
  if order = 0
    let trip_highs_last_mv = trip_mv
    let vcml_highs_last_mv = vcml_worst_mv
  else
    let trip_lows_last_mv = trip_mv
    let vcml_lows_last_mv = vcml_worst_mv
  end
  let order = order + 1
end

print trip_highs_last_mv trip_lows_last_mv vcml_highs_last_mv vcml_lows_last_mv
.endc
.end

amp_loop: loop gain of the gain-4 amplifier with one hold cell as load
* ---------------------------------------------------------------------------
* amp_loop.sp   amplifier loop gain by Tian's double injection
* ---------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/csa.spice
.include ../cells/shaper.spice
.include ../cells/amp.spice
.include sensor.spice

.param cdet = 250f

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

vsupply  vdd    0      {vdd}

* VREF and the block currents come from the bias block, with the filter
* short open as outside reset. The 10 uA feed has 100 MOhm of output
* resistance, as in the channel's benches.
iibias   0      ibias  10u
ribias   ibias  0      100meg
xbias    ibias  vref   0      ib_csa ib_amp ib_buf vdd    0      bias

* the buffer's share of the bias
rbuf     ib_buf vdd    230k

* test-pulse levels
vtph     vtph   0      1.0
vtpl     vtpl   0      0.6

* ---------------------------------------------------------------------------
* Front end as the source
* ---------------------------------------------------------------------------
* The amplifier input is the shaper output, which sits near VREF. A DC
* current drawn from the sensor node, as a hit draws its charge, lifts it
* for the second operating point.

xsensor  in     0      sensor cdet={cdet}
ilevel   in     0      dc 0   ac 0
xcsa     in     csa_out vref  0      vdd    vdd    vtph   vtpl   ib_csa vdd  0  csa
xshaper  csa_out sh_out vref  0      shaper

* ---------------------------------------------------------------------------
* Amplifier, loop broken at the inverting input
* ---------------------------------------------------------------------------
* Same two subcircuits that amp instantiates, with the injection sources
* between the divider tap and the input gate.

xcore    sh_out inn    out    ib_amp vdd    0      amp_core
xdivider out    fb     vref   0                    amp_divider
vinject  fb     inn    dc 0   ac 0
iinject  0      fb     dc 0   ac 0

* ---------------------------------------------------------------------------
* Wires and loads
* ---------------------------------------------------------------------------

* wire estimates of the channel's top level
cwin     in     0      30f
cwcsa    csa_out 0     20f
cwsh     sh_out 0      20f
cwref    vref   0      100f

* reference hold cell tracking VREF, as through a hit
rswref   vref   href   1k
xchref   href   0      cap_cmim w=25.82u l=25.82u

* one tracking hold cell and the bus
rswitch  out    hold   1k
xchold   hold   0      cap_cmim w=25.82u l=25.82u
cwire    out    0      0.2p

.control
  * Figures carried from one analysis to the next must exist before the
  * first, so that they stay in the constants plot.
  let vref_v = 0
  let idle_level = 0
  let trial = 5n
  let slope = 0
  let currents = vector(2)
  let input_levels = vector(2)
  let margin_least = 1000
  let unity_least = 0
  let crossings = 0
  let gain_dc = 0
  let gbw = 0
  let pass = 0
  let level_current = 0

  * DC current for 0.2 V above VREF at the input, from two points
  op
  let vref_v = v(vref)
  let idle_level = v(sh_out) - v(vref)
  alter ilevel dc = $&trial
  op
  let slope = (v(sh_out) - v(vref) - idle_level) / trial
  let currents[1] = (0.2 - idle_level) / slope

  while pass < 2
    let level_current = currents[pass]
    alter ilevel dc = $&level_current
    op
    if pass = 0
      let input_levels[0] = v(sh_out) - v(vref)
    else
      let input_levels[1] = v(sh_out) - v(vref)
    end

    alter vinject acmag = 1
    alter iinject acmag = 0
    ac dec 40 1k 2g
    set voltage_plot = $curplot
    alter vinject acmag = 0
    alter iinject acmag = 1
    ac dec 40 1k 2g
    let v_current = v(fb)
    let i_current = i(vinject)
    let v_voltage = {$voltage_plot}.v(fb)
    let i_voltage = {$voltage_plot}.i(vinject)

    * Tian's formula with the loop gain positive for negative feedback
    let cross_term = 2 * (i_voltage * v_current - v_voltage * i_current)
    let loop_gain = -1 / (1 - 1 / (cross_term + v_voltage + i_current))
    let loop_mag = mag(loop_gain)
    let loop_phase = 180 / pi * cph(loop_gain)
    let freq = real(frequency)

    * least margin over every unity crossing
    let points = length(loop_mag)
    let k = 1
    while k < points
      if (loop_mag[k-1] - 1) * (loop_mag[k] - 1) <= 0
        let share = (loop_mag[k-1] - 1) / (loop_mag[k-1] - loop_mag[k])
        let margin = 180 + loop_phase[k-1] + share * (loop_phase[k] - loop_phase[k-1])
        while margin > 180
          let margin = margin - 360
        end
        while margin <= -180
          let margin = margin + 360
        end
        let crossings = crossings + 1
        if margin < margin_least
          let margin_least = margin
          let unity_least = freq[k-1] + share * (freq[k] - freq[k-1])
        end
      end
      let k = k + 1
    end

    * Open-loop figures, feedback factor 1/4. The return ratio also holds
    * the divider current's path through VREF into the shaper and CSA, so
    * both read higher than the amplifier's own.
    if pass = 0
      let gain_dc = 4 * loop_mag[0]
      let index_1mhz = 120
      let gbw = 4 * loop_mag[index_1mhz] * freq[index_1mhz]
    end
    let pass = pass + 1
  end

  * closed-loop gain at 10 kHz, from the idle level
  alter vinject acmag = 0
  alter iinject acmag = 0
  alter ilevel dc = 0
  alter ilevel acmag = 1
  ac lin 1 10k 10k
  let closed_gain = mag((v(out) - v(vref)) / (v(sh_out) - v(vref)))

  let input_idle_mv = 1e3 * input_levels[0]
  let input_top_mv = 1e3 * input_levels[1]
  let dc_gain_db = 20 * log10(gain_dc)
  let gbw_mhz = gbw / 1e6
  print vref_v input_idle_mv input_top_mv dc_gain_db gbw_mhz closed_gain

  * A loop that never crosses prints no margin, so the row fails.
  if crossings = 0
    echo "amp_loop: no unity crossing from 1 kHz to 2 GHz"
  else
    let phase_margin_deg = margin_least
    let unity_mhz = unity_least / 1e6
    print phase_margin_deg unity_mhz
  end
.endc

.end

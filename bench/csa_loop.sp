csa_loop: charge amplifier loop gain by double injection
* ---------------------------------------------------------------------------
* csa_loop.sp   CSA loop gain and phase margin, every crossing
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

vdd      vdd    0      {vdd}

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
* Loop opened between the feedback node and the input gate
* ---------------------------------------------------------------------------

xsensor  in     0      sensor cdet={cdet}
xcsa     in     gate   out    vref   0      vdd    vdd    vtph   vtpl   ib_csa vdd  0  csa_core
xshaper  out    sh_out vref   0      shaper
xamp     sh_out amp_out vref  ib_amp vdd    0      amp

vprobe   gate   in     dc 0   ac 0
iprobe   0      in     dc 0   ac 0

* ---------------------------------------------------------------------------
* Wires and loads
* ---------------------------------------------------------------------------

* wire estimates of the channel's top level
cwin     in     0      30f
cwcsa    out    0      20f
cwsh     sh_out 0      20f
cwref    vref   0      100f

* reference hold cell tracking VREF, as through a hit
rswref   vref   href   1k
xchref   href   0      cap_cmim w=25.82u l=25.82u

* one tracking hold cell and the bus on the amplifier
rswitch  amp_out hold  1k
xchold   hold   0      cap_cmim w=25.82u l=25.82u
cwire    amp_out 0     0.2p

.control
set noaskquit

op
let vref_v = v(vref)
echo "vref_v = $&vref_v"

* voltage injection, then current injection
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 10 10g
let tv     = -v(in)/v(gate)
set voltage_run = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 10g

* T = (Tv Ti - 1)/(Tv + Ti + 2), Ti the ratio of in-side to gate-side current
let tv     = {$voltage_run}.tv
let i_gate = -i(vprobe)
let i_in   = 1 - i_gate
let ti     = i_in/i_gate
let loop   = (tv*ti - 1)/(tv + ti + 2)
let gain   = db(loop)
let phase  = cph(loop)*180/pi
let freq   = real(frequency)

* least margin over every unity-gain crossing
let count  = length(gain)
let k      = 1
let margin = 1000
let unity  = 0
let found  = 0
while k < count
  if gain[k-1]*gain[k] le 0
    let share = gain[k-1]/(gain[k-1] - gain[k])
    let f_x   = freq[k-1] + share*(freq[k] - freq[k-1])
    let pm_x  = 180 + phase[k-1] + share*(phase[k] - phase[k-1])
    while pm_x gt 180
      let pm_x = pm_x - 360
    end
    while pm_x le -180
      let pm_x = pm_x + 360
    end
    if pm_x lt margin
      let margin = pm_x
    end
    if f_x gt unity
      let unity = f_x
    end
    let found = found + 1
  end
  let k = k + 1
end

* A loop that never crosses prints no margin, so the row fails.
if found eq 0
  echo "csa_loop: no unity-gain crossing from 10 Hz to 10 GHz"
else
  let unity_mhz = unity/1e6
  echo "phase_margin_deg = $&margin"
  echo "unity_mhz = $&unity_mhz"
end
let dc_gain = gain[0]
echo "dc_loop_gain_db = $&dc_gain"
.endc

.end

csa_step: charge amplifier response to 4 fC against one exponential
* ---------------------------------------------------------------------------
* csa_step.sp   CSA step shape and rise time with the shaper load
* ---------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/csa.spice
.include ../cells/shaper.spice
.include ../cells/amp.spice
.include sensor.spice

.param cdet   = 250f
.param charge = 4e-15
.param t_hit  = 1u

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

* The CSA has its own supply source, so idle_ua is its current alone.
vdd      vdd    0      {vdd}
vblocks  vdd_blocks 0  {vdd}

* VREF and the block currents come from the bias block, with the filter
* short open as outside reset. The 10 uA feed has 100 MOhm of output
* resistance, as in the channel's benches.
iibias   0      ibias  10u
ribias   ibias  0      100meg
xbias    ibias  vref   0      ib_csa ib_amp ib_buf vdd_blocks 0  bias

* the buffer's share of the bias
rbuf     ib_buf vdd_blocks 230k

* test-pulse levels
vtph     vtph   0      1.0
vtpl     vtpl   0      0.6

* ---------------------------------------------------------------------------
* Sensor, charge amplifier and its load
* ---------------------------------------------------------------------------

xsensor  in     0      sensor cdet={cdet}
xcsa     in     out    vref   0      vdd    vdd    vtph   vtpl   ib_csa vdd  0  csa
xshaper  out    sh_out vref   0      shaper
xamp     sh_out amp_out vref  ib_amp vdd_blocks 0  amp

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

* electrons, 2 ns
ihit     in     0      pulse(0 {charge/2n} {t_hit} 0.1n 0.1n 1.9n 1)

.control
set noaskquit
save out vref vdd#branch
tran 1n 3.1u 0 0.2n

* idle current, VREF and step
meas tran supply avg i(vdd)  from=0.5u to=0.99u
meas tran vref_v avg v(vref) from=0.5u to=0.99u
meas tran base   avg v(out)  from=0.9u to=0.99u
meas tran top    max v(out)  from=1u   to=1.1u
let idle_ua = -supply*1e6
let step    = top - base

* rise, 10 to 90 %
let lo      = base + 0.1*step
let hi      = base + 0.9*step
meas tran t_lo when v(out)=lo rise=1 from=1u
meas tran t_hi when v(out)=hi rise=1 from=1u
let rise_ns = (t_hi - t_lo)*1e9

* The fit is a straight line through ln(v) weighted by v^2, which is close to
* a least-squares fit of the exponential itself and needs no iteration.
set run = $curplot
linearize v(out)
let base    = {$run}.base
let step    = {$run}.step
let rise_ns = {$run}.rise_ns
let idle_ua = {$run}.idle_ua

* exponential fit from 20 ns to 2 us after the hit
let t_us   = (time - 1e-6)*1e6
let above  = v(out) - base
let window = (t_us ge 0.02) * (t_us le 2)
let w      = window*above*above
let y      = ln(abs(above) + 1e-9)
let s0     = mean(w)
let s1     = mean(w*t_us)
let s2     = mean(w*t_us*t_us)
let sy     = mean(w*y)
let sxy    = mean(w*t_us*y)
let slope  = (s0*sxy - s1*sy)/(s0*s2 - s1*s1)
let cross  = (sy - slope*s1)/s0
let fitted = exp(cross + slope*t_us)
let dev    = window*abs(above - fitted)/step*100
let exp_dev_pct = vecmax(dev)
let decay_us    = -1/slope
let gain_mv_fc  = step*1e3/4

print exp_dev_pct rise_ns decay_us gain_mv_fc idle_ua
.endc

.end

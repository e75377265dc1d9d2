shifter: delay and output skew of one level shifter
* ---------------------------------------------------------------------------
* shifter.sp   level shifter delay and skew, 50 fF loads
* ---------------------------------------------------------------------------

.include ../cells/level_shifter.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ---------------------------------------------------------------------------
* Supplies and stimulus
* ---------------------------------------------------------------------------

* The shifter is driven by a kit buffer from an edge of 1 ns, as in the
* channel's sequencer_io, because the buffer is its input stage and carries
* its pull-down current. The delay counts from the buffer's input.
vsupply  vdd   0    {vdd}
vlogic   dvdd  0    {dvdd}
vpulse   logic 0    pulse(0 {dvdd} 10n 1n 1n 40n 100n)
xdrive   in    logic dvdd 0  sg13g2_buf_1

* ---------------------------------------------------------------------------
* Shifter and switch-gate loads
* ---------------------------------------------------------------------------

xshift   in    out  out_b dvdd vdd 0  level_shifter
cout     out   0    50f
coutb    out_b 0    50f

.control
  tran 10p 150n

  meas tran supply_v avg v(vdd) from=0 to=10n
  meas tran logic_v  avg v(dvdd) from=0 to=10n
  let half_vdd = supply_v / 2
  let half_dvdd = logic_v / 2

  * rising input edge
  meas tran logic_rise when v(logic)=half_dvdd rise=1
  meas tran in_rise    when v(in)=half_dvdd rise=1
  meas tran out_rise   when v(out)=half_vdd rise=1
  meas tran outb_fall  when v(out_b)=half_vdd fall=1

  * falling input edge
  meas tran logic_fall when v(logic)=half_dvdd fall=1
  meas tran in_fall    when v(in)=half_dvdd fall=1
  meas tran out_fall   when v(out)=half_vdd fall=1
  meas tran outb_rise  when v(out_b)=half_vdd rise=1

  let delay_rise = max(out_rise, outb_fall) - logic_rise
  let delay_fall = max(out_fall, outb_rise) - logic_fall
  let delay_ns = 1e9 * max(delay_rise, delay_fall)
  let skew_rise = abs(out_rise - outb_fall)
  let skew_fall = abs(out_fall - outb_rise)
  let skew_ns = 1e9 * max(skew_rise, skew_fall)

  * supply current once switched, both states
  meas tran idle_high avg i(vsupply) from=40n to=50n
  meas tran idle_low  avg i(vsupply) from=140n to=150n
  let static_na = 1e9 * max(abs(idle_high), abs(idle_low))

  print delay_ns skew_ns static_na
.endc

.end

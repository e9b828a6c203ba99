EBERING start-up bench

* Parameters
* Supply ramp from zero, and the release of the bias's filter bypass at the end of
* BIAS_WAIT, 64 reference cycles after the supply passes 90 %. The bench runs 90 ns past
* the release. settled and released turn the sources into the two DC states that the
* control block compares after the transient.
.param tramp=100n
.param trelease={0.9*tramp + 1280n}
.param settled=0 released=0
.csparam tstop={trelease + 90n}

* Supplies
* vdda and vddd ramp together from zero through 1 ohm each. The bias enable is tied to
* vddd as in the analog top, so it rises with the supply.
vsupply supply 0 pwl(0 {settled*vdd} {tramp} {vdd})
rvdda supply vdda 1
rvddd supply vddd 1

* Bias
xbias vddd bypass vbias_acq vbias_trk vdda 0 bias

* Filter bypass through a kit buffer on vddd
* Held high from the start, so it rises with the supply, and released with a 100 ps edge.
vbypass bypass_in 0 pwl(0 {(1 - released)*vdd} {trelease} {(1 - released)*vdd} {trelease + 100p} 0)
xbuf_bypass bypass bypass_in vddd 0 sg13g2_buf_1

* Oscillator and one tap buffer a stage
* Port order: acq_seg[6:0], acq_bin[2:0], trk_seg[6:0], trk_bin[4:0]
xdco code_clear code_clear code_clear code_set code_set code_set code_set code_clear code_clear code_clear
+ code_clear code_clear code_clear code_set code_set code_set code_set
+ code_clear code_clear code_clear code_clear code_clear vbias_acq vbias_trk
+ s0 s1 s2 s3 sb0 sb1 sb2 sb3 vdda 0 dco
xtap0 s0 sb0 tap0 tap4 vdda 0 tap_buffer
xtap1 s1 sb1 tap1 tap5 vdda 0 tap_buffer
xtap2 s2 sb2 tap2 tap6 vdda 0 tap_buffer
xtap3 s3 sb3 tap3 tap7 vdda 0 tap_buffer

* Tap loads
* TDC pin capacitance and wire on every tap; tap0 also clocks the counter and drives the
* clk_out buffer with its output wire. These are lumped estimates, and the TDC and
* counter themselves are left out, so their supply current does not load the ramp.
xload0 tap0 0 cparasitic c=50f
xclkout clk_out tap0 vddd 0 sg13g2_buf_4
xloadout clk_out 0 cparasitic c=50f
xload1 tap1 0 cparasitic c=16f
xload2 tap2 0 cparasitic c=16f
xload3 tap3 0 cparasitic c=16f
xload4 tap4 0 cparasitic c=11f
xload5 tap5 0 cparasitic c=11f
xload6 tap6 0 cparasitic c=11f
xload7 tap7 0 cparasitic c=11f

* Power-up codes through kit buffers on vddd
* Acquisition 32 and tracking 128 (segments 0 to 3 of each bank on), the logic's reset codes.
* One buffer holds the set bits and one the clear bits; the set buffer's input is vddd, so
* the code lines follow the supply.
xbuf_set code_set vddd vddd 0 sg13g2_buf_1
xbuf_clear code_clear 0 vddd 0 sg13g2_buf_1

* Bias current probes
* A kit NMOS on each bias line (1/4 um on the acquisition line, sixteen 0.3/1 um units on
* the tracking line), its drain on its own copy of the supply ramp, stands for bank units,
* so its current follows what the line sets in the banks. Its gate load is small beside
* the lines' filter capacitors.
vprobe_acq probe_acq 0 pwl(0 {settled*vdd} {tramp} {vdd})
xprobe_acq probe_acq vbias_acq 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vprobe_trk probe_trk 0 pwl(0 {settled*vdd} {tramp} {vdd})
xprobe_trk probe_trk vbias_trk 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Analysis
* No .ic and no uic: every source is zero at time zero, so the operating point is the
* dead circuit, and the transient starts from it.
* reltol stays at its default: with the loop bench's 2e-3 the ring's frequency wandered by
* 0.2 % over hundreds of nanoseconds at ff, 27 C, with every bias node still, which the
* 0.1 % band cannot tell from settling. The ring is judged against the frequency that it
* holds over the 100 ns before the release, and the last 60 ns give the final frequency,
* both read on the ring's own outputs.
* trtol 30 keeps every step at the 36.2 ps limit. With the default, a fifth of the steps
* were cut near edges, and the changing step pattern moved the 20 ns windows by up to
* 0.15 % over the run with every bias node still. With equal steps they stay within
* 0.003 %. Weak: the ring's period can then lock to a whole number of steps, over about
* 0.5 % of its frequency. With 40 ps it locked to 32 steps at tt, 27 C and slipped, and
* with 39 ps it was pulled 0.5 % to 32 steps at ff, -40 C; either read as settling
* after the release. At 36.2 ps the final period of every corner and temperature sits at
* least 0.6 % from a whole number of steps, and every run settled. 44.5 ps also passed
* but moved the settling instant at ff, 27 C by 140 ns.
.option klu trtol=30
.save v(vdda) v(s0) v(sb0) i(vprobe_acq) i(vprobe_trk) v(vbias_acq) v(vbias_trk) v(xdco.tail) v(bypass)
.control
set num_threads=1
rusage totiter
set tstop = "$&tstop"
tran 10p $tstop 0 36.2p
rusage everything
let ring = v(s0) - v(sb0)
wrdata startup_wave.txt v(vdda) ring i(vprobe_acq) i(vprobe_trk) v(vbias_acq) v(vbias_trk) v(xdco.tail) v(bypass)

* Compare the bias held by its copy with the bias released
* Two operating points with the supply up: the bypass high, as at the end of BIAS_WAIT,
* and low, with the filter settled as it will be tens of microseconds after the release.
* The filter's time constant is far too long for the transient to show that drift.
alterparam settled = 1
reset
op
wrdata startup_held.txt i(vprobe_acq) i(vprobe_trk)
alterparam released = 1
reset
op
wrdata startup_released.txt i(vprobe_acq) i(vprobe_trk)
.endc
.end

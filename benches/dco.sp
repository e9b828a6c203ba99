EBERING dco tuning bench

* Parameters
* Codes before and after t_code, and the settled start of the bias lines and the ring's
* tail, all set by the script below
.param acq_from=63 acq_to=63 trk_from=255 trk_to=255 t_code=1
.param tail_ic=0.45 vba_ic=0.6 vbt_ic=0.2
* Ring pin for the tracking-step operating points, open (1e15 ohm) everywhere else
.param rpin=1e15
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
.func seg(code, k) {floor(code/8) > k ? 1 : 0}
.func tseg(code, k) {floor(code/32) > k ? 1 : 0}

* Supplies
vsupply supply 0 {vdd}
rvdda supply vdda 1
rvddd supply vddd 1

* Bias, enabled and released throughout, as in lock
* Every run starts from an operating point, so the filter on the bias's gate line starts
* settled with it.
xbias vddd 0 vbias_acq vbias_trk vdda 0 bias

* Oscillator and one tap buffer a stage
xdco acq_seg6 acq_seg5 acq_seg4 acq_seg3 acq_seg2 acq_seg1 acq_seg0 acq_bin2 acq_bin1 acq_bin0
+ trk_seg6 trk_seg5 trk_seg4 trk_seg3 trk_seg2 trk_seg1 trk_seg0 trk_bin4 trk_bin3 trk_bin2 trk_bin1 trk_bin0
+ vbias_acq vbias_trk
+ s0 s1 s2 s3 sb0 sb1 sb2 sb3 vdda 0 dco
xtap0 s0 sb0 tap0 tap4 vdda 0 tap_buffer
xtap1 s1 sb1 tap1 tap5 vdda 0 tap_buffer
xtap2 s2 sb2 tap2 tap6 vdda 0 tap_buffer
xtap3 s3 sb3 tap3 tap7 vdda 0 tap_buffer

* Ring pin
* The operating point of a stopped ring has several solutions: gmin stepping lands on a
* balanced one with every output near 0.7 V and the tail near 0.3 V, or on one with a
* latched stage and the tail near 0.6 V, which moves the tail current by tens of uA. The
* tracking-step operating points hold s[0] 0.3 V below s_b[0] through 100 ohm, so every
* stage latches the same way at every code. Both pins stay above the tail: a ring input
* pulled below it conducts backwards, and its drain current would count in the sum.
vpin_s0 pin_s0 0 {vdd - 0.3}
rpin_s0 s0 pin_s0 {rpin}
vpin_sb0 pin_sb0 0 {vdd}
rpin_sb0 sb0 pin_sb0 {rpin}

* Tap loads
* Each tap carries the Liberty pin capacitance of the TDC cells it drives plus wire; tap0
* also clocks the counter and retime flops and drives a real clk_out buffer.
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

* Code bits through kit buffers on vddd
xbuf_acq_seg6 acq_seg6 acq_seg6_src vddd 0 sg13g2_buf_1
xbuf_acq_seg5 acq_seg5 acq_seg5_src vddd 0 sg13g2_buf_1
xbuf_acq_seg4 acq_seg4 acq_seg4_src vddd 0 sg13g2_buf_1
xbuf_acq_seg3 acq_seg3 acq_seg3_src vddd 0 sg13g2_buf_1
xbuf_acq_seg2 acq_seg2 acq_seg2_src vddd 0 sg13g2_buf_1
xbuf_acq_seg1 acq_seg1 acq_seg1_src vddd 0 sg13g2_buf_1
xbuf_acq_seg0 acq_seg0 acq_seg0_src vddd 0 sg13g2_buf_1
xbuf_acq_bin2 acq_bin2 acq_bin2_src vddd 0 sg13g2_buf_1
xbuf_acq_bin1 acq_bin1 acq_bin1_src vddd 0 sg13g2_buf_1
xbuf_acq_bin0 acq_bin0 acq_bin0_src vddd 0 sg13g2_buf_1
xbuf_trk_seg6 trk_seg6 trk_seg6_src vddd 0 sg13g2_buf_1
xbuf_trk_seg5 trk_seg5 trk_seg5_src vddd 0 sg13g2_buf_1
xbuf_trk_seg4 trk_seg4 trk_seg4_src vddd 0 sg13g2_buf_1
xbuf_trk_seg3 trk_seg3 trk_seg3_src vddd 0 sg13g2_buf_1
xbuf_trk_seg2 trk_seg2 trk_seg2_src vddd 0 sg13g2_buf_1
xbuf_trk_seg1 trk_seg1 trk_seg1_src vddd 0 sg13g2_buf_1
xbuf_trk_seg0 trk_seg0 trk_seg0_src vddd 0 sg13g2_buf_1
xbuf_trk_bin4 trk_bin4 trk_bin4_src vddd 0 sg13g2_buf_1
xbuf_trk_bin3 trk_bin3 trk_bin3_src vddd 0 sg13g2_buf_1
xbuf_trk_bin2 trk_bin2 trk_bin2_src vddd 0 sg13g2_buf_1
xbuf_trk_bin1 trk_bin1 trk_bin1_src vddd 0 sg13g2_buf_1
xbuf_trk_bin0 trk_bin0 trk_bin0_src vddd 0 sg13g2_buf_1

* Code sources, 100 ps edges into the buffers
vacq_seg6 acq_seg6_src 0 pwl(0 {vdd*seg(acq_from,6)} {t_code} {vdd*seg(acq_from,6)} {t_code+100p} {vdd*seg(acq_to,6)})
vacq_seg5 acq_seg5_src 0 pwl(0 {vdd*seg(acq_from,5)} {t_code} {vdd*seg(acq_from,5)} {t_code+100p} {vdd*seg(acq_to,5)})
vacq_seg4 acq_seg4_src 0 pwl(0 {vdd*seg(acq_from,4)} {t_code} {vdd*seg(acq_from,4)} {t_code+100p} {vdd*seg(acq_to,4)})
vacq_seg3 acq_seg3_src 0 pwl(0 {vdd*seg(acq_from,3)} {t_code} {vdd*seg(acq_from,3)} {t_code+100p} {vdd*seg(acq_to,3)})
vacq_seg2 acq_seg2_src 0 pwl(0 {vdd*seg(acq_from,2)} {t_code} {vdd*seg(acq_from,2)} {t_code+100p} {vdd*seg(acq_to,2)})
vacq_seg1 acq_seg1_src 0 pwl(0 {vdd*seg(acq_from,1)} {t_code} {vdd*seg(acq_from,1)} {t_code+100p} {vdd*seg(acq_to,1)})
vacq_seg0 acq_seg0_src 0 pwl(0 {vdd*seg(acq_from,0)} {t_code} {vdd*seg(acq_from,0)} {t_code+100p} {vdd*seg(acq_to,0)})
vacq_bin2 acq_bin2_src 0 pwl(0 {vdd*bit(acq_from,2)} {t_code} {vdd*bit(acq_from,2)} {t_code+100p} {vdd*bit(acq_to,2)})
vacq_bin1 acq_bin1_src 0 pwl(0 {vdd*bit(acq_from,1)} {t_code} {vdd*bit(acq_from,1)} {t_code+100p} {vdd*bit(acq_to,1)})
vacq_bin0 acq_bin0_src 0 pwl(0 {vdd*bit(acq_from,0)} {t_code} {vdd*bit(acq_from,0)} {t_code+100p} {vdd*bit(acq_to,0)})
vtrk_seg6 trk_seg6_src 0 pwl(0 {vdd*tseg(trk_from,6)} {t_code} {vdd*tseg(trk_from,6)} {t_code+100p} {vdd*tseg(trk_to,6)})
vtrk_seg5 trk_seg5_src 0 pwl(0 {vdd*tseg(trk_from,5)} {t_code} {vdd*tseg(trk_from,5)} {t_code+100p} {vdd*tseg(trk_to,5)})
vtrk_seg4 trk_seg4_src 0 pwl(0 {vdd*tseg(trk_from,4)} {t_code} {vdd*tseg(trk_from,4)} {t_code+100p} {vdd*tseg(trk_to,4)})
vtrk_seg3 trk_seg3_src 0 pwl(0 {vdd*tseg(trk_from,3)} {t_code} {vdd*tseg(trk_from,3)} {t_code+100p} {vdd*tseg(trk_to,3)})
vtrk_seg2 trk_seg2_src 0 pwl(0 {vdd*tseg(trk_from,2)} {t_code} {vdd*tseg(trk_from,2)} {t_code+100p} {vdd*tseg(trk_to,2)})
vtrk_seg1 trk_seg1_src 0 pwl(0 {vdd*tseg(trk_from,1)} {t_code} {vdd*tseg(trk_from,1)} {t_code+100p} {vdd*tseg(trk_to,1)})
vtrk_seg0 trk_seg0_src 0 pwl(0 {vdd*tseg(trk_from,0)} {t_code} {vdd*tseg(trk_from,0)} {t_code+100p} {vdd*tseg(trk_to,0)})
vtrk_bin4 trk_bin4_src 0 pwl(0 {vdd*bit(trk_from,4)} {t_code} {vdd*bit(trk_from,4)} {t_code+100p} {vdd*bit(trk_to,4)})
vtrk_bin3 trk_bin3_src 0 pwl(0 {vdd*bit(trk_from,3)} {t_code} {vdd*bit(trk_from,3)} {t_code+100p} {vdd*bit(trk_to,3)})
vtrk_bin2 trk_bin2_src 0 pwl(0 {vdd*bit(trk_from,2)} {t_code} {vdd*bit(trk_from,2)} {t_code+100p} {vdd*bit(trk_to,2)})
vtrk_bin1 trk_bin1_src 0 pwl(0 {vdd*bit(trk_from,1)} {t_code} {vdd*bit(trk_from,1)} {t_code+100p} {vdd*bit(trk_to,1)})
vtrk_bin0 trk_bin0_src 0 pwl(0 {vdd*bit(trk_from,0)} {t_code} {vdd*bit(trk_from,0)} {t_code+100p} {vdd*bit(trk_to,0)})

* Settled start
* A ring started from the operating point runs fast for 60 to 100 ns, because the tail
* rises about 50 mV as the ring starts and kicks vbias_acq through the bank sources.
* Both bias lines start at their operating point and the tail at its mean in oscillation,
* so the ring runs within 0.05 % of its settled frequency from its second period. One
* stage starts unbalanced so the ring starts at once.
.ic v(s0)=0.4 v(sb0)=1.1 v(xdco.tail)={tail_ic} v(vbias_acq)={vba_ic} v(vbias_trk)={vbt_ic}

* Analysis
* The plain Newton start of the operating point never converges with the pinned ring,
* so it goes straight to gmin stepping. With the bias's 20 pF filter on vdda, a repeated
* window stopped on a time step too small at vdda at tt, -40 C (or at ss, -40 C with the
* capacitor's plates the other way round). A 1 Tohm shunt on every node, as in the loop
* bench, lets it through and leaks about 1 pA.
.options method=trap noinit noopiter rshunt=1e12
.save v(s0) v(sb0) v(xdco.tail) v(acq_bin0) v(trk_seg3) v(vbias_acq) v(vbias_trk)
.control
set num_threads=1

* Take the bias lines' operating point
op
let vba = v(vbias_acq)
let vbt = v(vbias_trk)
alterparam vba_ic = $&vba
alterparam vbt_ic = $&vbt

* Tell a mismatch sample by its models
* The kit's mismatch libraries give every transistor a random threshold shift, the
* plain ones none.
let shift = abs(@n.xdco.xcell0.xmna.nsg13_lv_nmos[delvto]) + abs(@n.xdco.xcell0.xmnb.nsg13_lv_nmos[delvto])
let shift = shift + abs(@n.xdco.xcell1.xmna.nsg13_lv_nmos[delvto]) + abs(@n.xdco.xcell1.xmnb.nsg13_lv_nmos[delvto])
let shift = shift + abs(@n.xdco.xms0.nsg13_lv_nmos[delvto])

* List the windows
* A window is acquisition times 1000 plus tracking, fastest first; 100000 more starts a
* new time step. The span and the step of one acquisition code share a time step, so
* the integration error cancels in their ratio. Temperature runs take both range ends and
* the steps from 0, 15, 31 and 55; mismatch samples take every segment carry and the steps
* from 0, 1 and 3, where unit mismatch makes the largest steps.
set carries = ( 15 31 55 )
set windows = ( 163255 155255 56000 55000 131255 32000 31000 115255 16000 15000 100255 1000 0 )
if shift > 0
  set carries = ( 7 15 23 31 39 47 55 )
  set windows = ( 163255 155255 56000 55000 147255 48000 47000 139255 40000 39000 131255 32000 31000 123255 24000 23000 115255 16000 15000 107255 8000 7000 103255 4000 3000 101255 255 2000 1000 0 )
end

* List every code at both tracking ends for the tuning curves
if $?dco_sweep
  set windows = ( 163255 162255 )
  let code = 63
  while code > 0
    let low = 1000*code
    let high = 1000*(code - 2) + 255
    set low = "$&low"
    set high = "$&high"
    if code > 1
      set windows = ( $windows $low $high )
    else
      set windows = ( $windows $low 0 )
    end
    let code = code - 1
  end
end

* Keep the window results in the const plot across runs
setplot const
let freq_low = vector(64)*0
let freq_high = vector(64)*0
let tail_low = vector(64)*0
let tail_high = vector(64)*0
let tstep_low = vector(64)*0

set tstep = 12p
set f_last = 0
set x_last = 0
set tail_last = 0
set f_ref = 0
set x_ref = 0
set tail_ref = 0
set tail_scale = 0.2
set f_slope = 0
set tail_guess = 0.45
set f_guess = 900meg

foreach window $windows
  let start = floor($window/100000)
  let acq = floor(($window - 100000*start)/1000)
  let trk = $window - 100000*start - 1000*acq
  let x = acq + 1.4*trk/255
  set acq = "$&acq"
  set trk = "$&trk"
  set start = "$&start"
  set x = "$&x"
  alterparam acq_from = $acq
  alterparam acq_to = $acq
  alterparam trk_from = $trk
  alterparam trk_to = $trk
  alterparam t_code = 1

* Predict frequency, tail and time step from the windows before
* The frequency is taken as linear and the tail as falling with log(x + 26), x being
* the acquisition code plus 1.4 for tracking full, each with its slope over the last
* four codes or more. The time step gives 55 points a period and is at most 80 ps, which reads the
* span over the step within 1 % on the ring's own outputs. Read on the sharp tap edges,
* such steps put the span over the step up to 5 % off, so every frequency is read on
* s[0] - s_b[0]. The first window takes its tail and frequency from a short run.
  if $f_last > 0
    let f_guess = $f_last + $f_slope*($x - $x_last)
    let guess = $tail_last - $tail_scale*ln((26 + $x)/(26 + $x_last))
    set f_guess = "$&f_guess"
    set tail_guess = "$&guess"
    if $start = 1
      let tstep = 1/(55*1.04*$f_guess)
      if tstep > 80p
        let tstep = 80p
      end
      set tstep = "$&tstep"
    end
  else
    alterparam tail_ic = $tail_guess
    reset
    tran $tstep 2.5n 0 $tstep
    let it = integ(v(xdco.tail))
    let n = length(time)
    let early = time lt 0.8n
    let guess = (it[n-1] - vecmax(it*early))/(time[n-1] - vecmax(time*early))
    set tail_guess = "$&guess"
    let ring = v(s0) - v(sb0)
    meas tran period trig ring val=0 rise=1 targ ring val=0 rise=2 > /dev/null
    let f_guess = 1/period
    let tstep = 1/(55*1.04*f_guess)
    if tstep > 80p
      let tstep = 80p
    end
    let f_slope = f_guess/(20 + $x)
    set f_guess = "$&f_guess"
    set f_slope = "$&f_slope"
    set tstep = "$&tstep"
    destroy all
  end

* Take the third period
* The second period still reads up to 0.09 % slow at 125 C, as the ring's swing and the
* precharge supply find their level, which a settling band of 0.1 % cannot bear.
* Weak: one period reads the span over the step within 2 % of two periods, and reruns
* at ff, 125 C scatter by 5 %, where a step is under 1 % of the frequency.
  set edges = 4

* Run the window, and again with the measured tail if the tail began 1.5 mV off its
* mean; with a finer step if the ring ran faster than foreseen; and longer if the edges
* fell short. A wrong start kicks both bias lines through the bank sources, and at ff,
* 125 C every millivolt moves the first periods by 0.04 %.
  set tries = 0
  set again = 1
  while $again = 1
    alterparam tail_ic = $tail_guess
    reset
    let tstop = ($edges - 0.65)*(1.02 + 0.06*$start)/$f_guess
    set tstop = "$&tstop"
    tran $tstep $tstop 0 $tstep
    let ring = v(s0) - v(sb0)
    let up = ring gt 0
    let n = length(up)
    let rises = floor(mean((up[1,n-1] - up[0,n-2]) gt 0)*(n - 1) + 0.5)
    let it = integ(v(xdco.tail))
    let early = time lt 0.5/$f_guess
    let tail_mean = (it[n-1] - vecmax(it*early))/(time[n-1] - vecmax(time*early))
    let freq = 0
    if rises >= $edges
      meas tran span trig ring val=0 rise=3 targ ring val=0 rise=$edges > /dev/null
      let freq = ($edges - 3)/span
    end
    let tries = $tries + 1
    set tries = "$&tries"
    set again = 0
    if $tries < 5
      if rises < $edges
        let f_guess = 0.85*$f_guess
        set f_guess = "$&f_guess"
        set again = 1
      end
      if abs(tail_mean - $tail_guess) > 1.5m
        set tail_guess = "$&tail_mean"
        set again = 1
      end
      if freq*$tstep*50 > 1
        let tstep = 1/(55*freq)
        set tstep = "$&tstep"
        set again = 1
      end
    end
  end

* Keep the window
  if $trk = 0
    let const.freq_low[$acq] = freq
    let const.tail_low[$acq] = tail_mean
    let const.tstep_low[$acq] = $tstep
  else
    let const.freq_high[$acq] = freq
    let const.tail_high[$acq] = tail_mean
  end
  wrdata dco_a{$acq}_t{$trk}.txt ring v(xdco.tail)

* Fit the slopes over at least four codes for the next prediction
* Slopes over a single code scatter, and the step to the next group of windows is eight.
  let dx = $x - $x_ref
  if abs(dx) > 4 and $f_ref > 0
    let scale = ($tail_ref - tail_mean)/ln((26 + $x)/(26 + $x_ref))
    let f_slope = (freq - $f_ref)/dx
    set tail_scale = "$&scale"
    set f_slope = "$&f_slope"
  end
  if abs(dx) > 4 or $f_ref = 0
    set f_ref = "$&freq"
    set tail_ref = "$&tail_mean"
    set x_ref = $x
  end
  set f_last = "$&freq"
  set tail_last = "$&tail_mean"
  set x_last = $x
  destroy all
end
if $?dco_sweep
  quit
end

* Step the tracking bank at acquisition 14
* Acquisition 14 reaches 500 MHz at typical, 27 C. The bank's step errors are read from
* the tail current of a stopped ring, the sum of the ring inputs' drain currents,
* at both codes of every segment step and binary carry and at codes 0 and 255 for the mean
* LSB. A step is 0.02 % of the frequency, and settled windows read segment steps of a
* nominal bank up to 0.4 LSB off (typical, 27 C, third to fifth edge) because each code
* takes its own time steps. The ring is held by its pins, and each code runs 40 ns from
* the settled start so the tail and the bias lines come to rest: the plain operating
* point with the pins failed to converge at -40 C. The file holds the current above code
* 0 in nA, since echo keeps six digits.
* Weak: the pinned ring holds the tail near 0.6 V, above its 0.32 to 0.45 V mean in
* oscillation, so a unit reads 10 to 20 % above its current in the running ring. The
* step errors are ratios of currents and move far less.
echo "code tail_na" > dco_trk_current.txt
set base = 0
alterparam rpin = 100
foreach code 0 1 2 3 4 7 8 15 16 31 32 63 64 95 96 127 128 159 160 191 192 223 224 255
  alterparam acq_from = 14
  alterparam acq_to = 14
  alterparam trk_from = $code
  alterparam trk_to = $code
  alterparam tail_ic = 0.6
  reset
  tran 200p 40n 0 2n
  let itail = @n.xdco.xcell0.xmna.nsg13_lv_nmos[ids] + @n.xdco.xcell0.xmnb.nsg13_lv_nmos[ids]
  let itail = itail + @n.xdco.xcell1.xmna.nsg13_lv_nmos[ids] + @n.xdco.xcell1.xmnb.nsg13_lv_nmos[ids]
  let itail = itail + @n.xdco.xcell2.xmna.nsg13_lv_nmos[ids] + @n.xdco.xcell2.xmnb.nsg13_lv_nmos[ids]
  let itail = itail + @n.xdco.xcell3.xmna.nsg13_lv_nmos[ids] + @n.xdco.xcell3.xmnb.nsg13_lv_nmos[ids]
  if $code = 0
    set base = "$&itail"
  end
  let above = (itail - $base)*1e9
  echo "$code $&above" >> dco_trk_current.txt
  destroy all
end
alterparam rpin = 1e15

* Pick the carry with the largest acquisition step measured
set carry = 0
set carry_step = 0
foreach code $carries
  let next = $code + 1
  set next = "$&next"
  let jump = const.freq_low[$next] - const.freq_low[$code]
  if jump > $carry_step
    set carry_step = "$&jump"
    set carry = $code
  end
end

* Step across that carry, up and down
* Each run starts settled at its first code under the window's time step, changes the
* code after three periods and follows the ring for 30 ns, half as long again as the
* settling that the loop allows, so the kick and the settling are read against the
* settled windows before and after. Where the ring has not settled by then, both read
* low.
foreach down 0 1
  let from = $carry + $down
  let to = $carry + 1 - $down
  set from = "$&from"
  set to = "$&to"
  let tail_from = const.tail_low[$from]
  let tstep_carry = const.tstep_low[$carry]
  let tcode = 3.2/const.freq_low[$from]
  let tstop = tcode + 30n
  set tail_guess = "$&tail_from"
  set tstep = "$&tstep_carry"
  set tcode = "$&tcode"
  set tstop = "$&tstop"
  alterparam acq_from = $from
  alterparam acq_to = $to
  alterparam trk_from = 0
  alterparam trk_to = 0
  alterparam t_code = $tcode
  alterparam tail_ic = $tail_guess
  reset
  tran $tstep $tstop 0 $tstep
  let ring = v(s0) - v(sb0)
  wrdata dco_step_a{$from}_a{$to}.txt ring v(xdco.tail) v(acq_bin0)
  destroy all
end

* Step tracking 127 to 128 at acquisition 15
* The largest tracking carry, which the locked loop dithers across. The tail starts
* between its values at tracking 0 and 255, and the run is repeated if it was 1.5 mV off.
* Two periods after the first give the frequency before the change, and the ring is
* followed for seven periods after it, long after its kick of one or two periods.
let tail_mid = const.tail_low[15] + (const.tail_high[15] - const.tail_low[15])*127/255
let f_mid = const.freq_low[15] + (const.freq_high[15] - const.freq_low[15])*127/255
let tstep_mid = const.tstep_low[15]
let tcode = 4/f_mid
let tstop = tcode + 7/f_mid
set tail_guess = "$&tail_mid"
set tstep = "$&tstep_mid"
set tcode = "$&tcode"
set tstop = "$&tstop"
alterparam acq_from = 15
alterparam acq_to = 15
alterparam trk_from = 127
alterparam trk_to = 128
alterparam t_code = $tcode
set tries = 0
set again = 1
while $again = 1
  alterparam tail_ic = $tail_guess
  reset
  tran $tstep $tstop 0 $tstep
  let it = integ(v(xdco.tail))
  let before = time lt $tcode
  let early = time lt $tcode/4
  let tail_mean = (vecmax(it*before) - vecmax(it*early))/(vecmax(time*before) - vecmax(time*early))
  let tries = $tries + 1
  set tries = "$&tries"
  set again = 0
  if abs(tail_mean - $tail_guess) > 1.5m and $tries < 3
    set tail_guess = "$&tail_mean"
    set again = 1
  end
end
let ring = v(s0) - v(sb0)
wrdata dco_track_a15.txt ring v(xdco.tail) v(trk_seg3)

* Noise of the bias, its mirrors and the tail at the 500 MHz preset
* A unit AC current into the ring's tail refers every source to a noise current there.
* The sum covers the bias and the bank's current sources (xdco.xms*), not the ring's own
* devices, which at the DC balance of the ring say nothing about its noise in oscillation.
* Weak: the ring sits at that DC balance, not at a point of its cycle. The default
* solver serves, because KLU breaks .noise.
set noise_acq = "$&noise_acq"
set noise_trk = "$&noise_trk"
alterparam acq_from = $noise_acq
alterparam acq_to = $noise_acq
alterparam trk_from = $noise_trk
alterparam trk_to = $noise_trk
reset
save all
noise v(xdco.tail) inoise_tail lin 3 0.99meg 1.01meg 1
setplot noise2
print all > dco_noise.txt
.endc

* Noise preset and its test current
* Acquisition 14 and tracking 71 give about 500 MHz at typical with today's tracking bank.
.param noise_acq=14 noise_trk=71
.csparam noise_acq={noise_acq}
.csparam noise_trk={noise_trk}
inoise_tail 0 xdco.tail dc 0 ac 1
.end

SAVRO div: divided replica clock while VDD ramps, races and holds
.options method=gear reltol=1e-4

* CASE
* Each case in the control block sets these and resets. VDD holds va until t1, moves to vb by t2
* and holds it to t3. en_l is low until te, then follows VDD.
.param va=0 vb={vdd/5} t1=10n t2=6u t3=7u te=1n

* SUPPLY
Vsup sup 0 PWL(0 {va} {t1} {va} {t2} {vb} {t3} {vb})
Rsup sup vdd 1
.include benches/domain.spice
Xdomain vdd 0 decap2n

* ENABLE
Ven en_src 0 PWL(0 0 {te} 0 {te + 2n} {va} {t1} {va} {t2} {vb} {t3} {vb})
Ren en_src en_l 1k
Cwen_l en_l 0 10f

* REPLICA, DIVIDER AND SHIFTER INPUTS
Xreplica vdd 0 en_l rclk rclkb replica
Cwrclk rclk 0 2f    ; replica to divider, abutted
Cwrclkb rclkb 0 2f
Xdiv vdd 0 en_l rclk rclkb dclk dclkb div
XGdclk 0 dclk 0 0 sg13_lv_nmos w=3u l=0.13u ng=1    ; shifter input, about 5 fF
XGdclkb 0 dclkb 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
Cwdclk dclk 0 10f
Cwdclkb dclkb 0 10f

.save v(vdd) v(rclk) v(dclk) v(dclkb)

.control
set num_threads=1

set casenum = 1
set thold300 = 20u
set thold450 = 5u
set tstep300 = 1n
set thold200 = 120u
set tstep200 = 10n
while $casenum <= 6

  * CASE SETUP
  * follow: VDD and en_l ramp together from 0 to VEX/5 in 6 us.
  * race: the ring runs at 0.35 V, then VDD steps to VEX/5 in 1 us.
  * hold: VDD held at 0.30 or 0.45 V, long enough for about 30 ring periods, and at 0.20 and
  * 0.22 V, where the economy range locks at the fast corner.
  if $casenum = 1
    tran 1n 7u
  end
  if $casenum = 2
    alterparam va=0.35
    alterparam t1=1.5u
    alterparam t2=2.5u
    alterparam t3=3.5u
    alterparam te=0.2u
    reset
    tran 1n 3.5u
  end
  if $casenum = 3
    alterparam va=0.30
    alterparam vb=0.30
    alterparam t1=0.5u
    alterparam t2=1u
    alterparam t3=1m
    reset
    tran $tstep300 $thold300
  end
  if $casenum = 4
    alterparam va=0.45
    alterparam vb=0.45
    reset
    tran 1n $thold450
  end
  if $casenum = 5
    alterparam va=0.20
    alterparam vb=0.20
    reset
    tran $tstep200 $thold200
  end
  if $casenum = 6
    alterparam va=0.22
    alterparam vb=0.22
    reset
    tran $tstep200 $thold200
  end

  * EDGE COUNT
  * Rises of rclk, dclk and dclkb, with thresholds at 30 and 70 % of the present VDD so that a
  * ramping supply or a slow edge is counted once. Nothing counts while VDD is under 0.1 V. Each
  * dclk period after the first must span exactly 4 rclk rises; a lost or doubled edge in the
  * divider changes one span, whatever the phase at the end of the run.
  let supply = v(vdd)
  let clock = v(rclk)
  let divided = v(dclk)
  let divided_b = v(dclkb)
  let points = length(supply)

  * Only points where one of the threshold flags changes can move a counter, so the loop
  * below skips the others, which are most of them. The flags use gt and lt, because > in a let
  * is read as an output redirect.
  let flags = (supply gt 0.1) + 2*(clock gt 0.7*supply) + 4*(clock lt 0.3*supply)
  let flags = flags + 8*(divided gt 0.7*supply) + 16*(divided lt 0.3*supply)
  let flags = flags + 32*(divided_b gt 0.7*supply) + 64*(divided_b lt 0.3*supply)
  let last = points - 1
  let change = flags[1,last] - flags[0,last-1]
  let i = 0
  let event = 1
  let clock_state = 0
  let divided_state = 0
  let divided_b_state = 1
  let clock_rises = 0
  let divided_rises = 0
  let divided_b_rises = 0
  let last_span_start = 0
  let span_min = 1e9
  let span_max = 0
  while i < points
    if i > 0
      let event = change[i-1]
    end
    if event <> 0
      let low = 0.3*supply[i]
      let high = 0.7*supply[i]
      if supply[i] > 0.1
        if clock_state = 0
          if clock[i] > high
            let clock_state = 1
            let clock_rises = clock_rises + 1
          end
        else
          if clock[i] < low
            let clock_state = 0
          end
        end
        if divided_state = 0
          if divided[i] > high
            let divided_state = 1
            let divided_rises = divided_rises + 1
            if divided_rises > 1
              let span = clock_rises - last_span_start
              if span < span_min
                let span_min = span
              end
              if span > span_max
                let span_max = span
              end
            end
            let last_span_start = clock_rises
          end
        else
          if divided[i] < low
            let divided_state = 0
          end
        end
        if divided_b_state = 0
          if divided_b[i] > high
            let divided_b_state = 1
            let divided_b_rises = divided_b_rises + 1
          end
        else
          if divided_b[i] < low
            let divided_b_state = 0
          end
        end
      end
    end
    let i = i + 1
  end
  let lost = clock_rises/4 - divided_rises

  * FIGURES
  if $casenum = 1
    let follow_rclk_rises = clock_rises
    let follow_dclk_rises = divided_rises
    let follow_dclkb_rises = divided_b_rises
    let follow_lost = lost
    let follow_span_min = span_min
    let follow_span_max = span_max
    print follow_rclk_rises follow_dclk_rises follow_dclkb_rises follow_lost follow_span_min follow_span_max
    meas tran ring_start_at when v(rclk)=0.3 rise=5 from=6.2u
    meas tran ring_end_at when v(rclk)=0.3 rise=25 from=6.2u
    let follow_ring_mhz = 20/(ring_end_at - ring_start_at)/1e6
    print follow_ring_mhz

    * hold lengths from the ring rate at the end of the ramp, which tells the corner; at slow
    * the ring runs near 70 kHz at 0.30 V
    if follow_ring_mhz < 200
      set thold300 = 400u
      set thold450 = 15u
      set tstep300 = 10n
      set thold200 = 4m
      set tstep200 = 1u
    end
    if follow_ring_mhz > 800
      set thold300 = 8u
      set thold450 = 3u
      set thold200 = 10u
      set tstep200 = 1n
    end
  end
  if $casenum = 2
    let race_rclk_rises = clock_rises
    let race_dclk_rises = divided_rises
    let race_dclkb_rises = divided_b_rises
    let race_lost = lost
    let race_span_min = span_min
    let race_span_max = span_max
    print race_rclk_rises race_dclk_rises race_dclkb_rises race_lost race_span_min race_span_max
  end
  if $casenum >= 5
    let hold_mv = 1e3*v(vdd)[length(supply)-1]
    let hold_lost = lost
    let hold_span_min = span_min
    let hold_span_max = span_max
    let hold_rclk_rises = clock_rises
    let hold_dclk_rises = divided_rises
    print hold_mv hold_rclk_rises hold_dclk_rises hold_lost hold_span_min hold_span_max
  end
  if $casenum >= 3
  if $casenum <= 4
    * duty and edges over the fourth dclk period, once the ring has settled after its release;
    * skew is from dclkb's fall to dclk's rise at their 50 % points
    meas tran vheld avg v(vdd) from=0.5u to=0.6u
    let v10 = 0.1*vheld
    let v50 = 0.5*vheld
    let v90 = 0.9*vheld
    meas tran rise_at when v(dclk)=$&v50 rise=4
    meas tran fall_at when v(dclk)=$&v50 fall=4
    meas tran next_rise_at when v(dclk)=$&v50 rise=5
    meas tran b_fall_at when v(dclkb)=$&v50 fall=4
    meas tran rise_time trig v(dclk) val=$&v10 rise=4 targ v(dclk) val=$&v90 rise=4
    meas tran fall_time trig v(dclk) val=$&v90 fall=4 targ v(dclk) val=$&v10 fall=4
    meas tran clock_rise_time trig v(rclk) val=$&v10 rise=13 targ v(rclk) val=$&v90 rise=13
    let duty = 100*(fall_at - rise_at)/(next_rise_at - rise_at)
    let rise_ns = 1e9*rise_time
    let fall_ns = 1e9*fall_time
    let skew_ns = 1e9*(rise_at - b_fall_at)
    let rclk_rise_ns = 1e9*clock_rise_time
    let dclk_mhz = 1e-6/(next_rise_at - rise_at)
  end
  end
  if $casenum = 3
    let hold300_lost = lost
    let hold300_span_min = span_min
    let hold300_span_max = span_max
    let hold300_duty_pct = duty
    let hold300_rise_ns = rise_ns
    let hold300_fall_ns = fall_ns
    let hold300_skew_ns = skew_ns
    let hold300_rclk_rise_ns = rclk_rise_ns
    let hold300_dclk_mhz = dclk_mhz
    print hold300_lost hold300_span_min hold300_span_max hold300_duty_pct hold300_rise_ns hold300_fall_ns hold300_skew_ns hold300_rclk_rise_ns hold300_dclk_mhz
  end
  if $casenum = 4
    let hold450_lost = lost
    let hold450_span_min = span_min
    let hold450_span_max = span_max
    let hold450_duty_pct = duty
    let hold450_rise_ns = rise_ns
    let hold450_fall_ns = fall_ns
    let hold450_skew_ns = skew_ns
    let hold450_rclk_rise_ns = rclk_rise_ns
    let hold450_dclk_mhz = dclk_mhz
    print hold450_lost hold450_span_min hold450_span_max hold450_duty_pct hold450_rise_ns hold450_fall_ns hold450_skew_ns hold450_rclk_rise_ns hold450_dclk_mhz
  end

  let next = $casenum + 1
  set casenum = "$&next"
end
rusage time
.endc
.end

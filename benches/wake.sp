biorix wake: bias settling after SLEEP falls, from a sleep held since power-up and from one entered awake

.options klu

.param tenter=1.5u
.param twake=2.5u
.param tstop={twake+3u}
.csparam half_supply={vdd/2}
.csparam enter_time={tenter}
.csparam wake_time={twake}
.csparam stop_time={tstop}

* supplies rise in 10 ns at the start; the bench reads the rows' current, not q,
* which is undefined until the first read
vdrive vdrive 0 {vdd}
vdd_asleep vdd_asleep 0 pwl(0 0 10n {vdd})
vdds_asleep vdds_asleep 0 pwl(0 0 10n {vdd})
vdd_entered vdd_entered 0 pwl(0 0 10n {vdd})
vdds_entered vdds_entered 0 pwl(0 0 10n {vdd})

* asleep from power-up until twake, tails enabled
xasleep in_asleep in_asleep in_asleep in_asleep in_asleep in_asleep in_asleep in_asleep
+ in_asleep in_asleep in_asleep in_asleep in_asleep in_asleep in_asleep in_asleep sae vdd_asleep margin sleep_asleep
+ asleep_q0 asleep_q1 asleep_q2 asleep_q3 asleep_q4 asleep_q5 asleep_q6 asleep_q7
+ asleep_vop0 asleep_vop1 asleep_vop2 asleep_vop3 asleep_vop4 asleep_vop5 asleep_vop6 asleep_vop7
+ asleep_von0 asleep_von1 asleep_von2 asleep_von3 asleep_von4 asleep_von5 asleep_von6 asleep_von7 nbias_asleep vdd_asleep vdds_asleep 0 sense_row
xrasleep vdd_asleep in_asleep 0 rppd w=1u l=10u

* awake from power-up, asleep from tenter until twake
xentered in_entered in_entered in_entered in_entered in_entered in_entered in_entered in_entered
+ in_entered in_entered in_entered in_entered in_entered in_entered in_entered in_entered sae vdd_entered margin sleep_entered
+ entered_q0 entered_q1 entered_q2 entered_q3 entered_q4 entered_q5 entered_q6 entered_q7
+ entered_vop0 entered_vop1 entered_vop2 entered_vop3 entered_vop4 entered_vop5 entered_vop6 entered_vop7
+ entered_von0 entered_von1 entered_von2 entered_von3 entered_von4 entered_von5 entered_von6 entered_von7 nbias_entered vdd_entered vdds_entered 0 sense_row
xrentered vdd_entered in_entered 0 rppd w=1u l=10u

* sleep, sense enable and margin through kit buffers
vsleep_asleep sleep_asleep_source 0 pwl(0 {vdd} {twake} {vdd} {twake+50p} 0)
xbuffer_sleep_asleep sleep_asleep sleep_asleep_source vdrive 0 sg13g2_buf_1
vsleep_entered sleep_entered_source 0 pwl(0 0 {tenter} 0 {tenter+50p} {vdd} {twake} {vdd} {twake+50p} 0)
xbuffer_sleep_entered sleep_entered sleep_entered_source vdrive 0 sg13g2_buf_1
vsae sae_source 0 0
xbuffer_sae sae sae_source vdrive 0 sg13g2_buf_1
vmargin margin_source 0 0
xbuffer_margin margin margin_source vdrive 0 sg13g2_buf_1

* The step is held to 10 ns, so the settling time below, taken at the first
* point inside the band for good, is late by at most that.
.save i(vdd_asleep) i(vdds_asleep) i(vdd_entered) i(vdds_entered) v(sleep_asleep) v(sleep_entered)
.tran 1n {tstop} 0 10n

.control
run

* each row's current, its start-up branch included
let asleep = -i(vdd_asleep) - i(vdds_asleep)
let entered = -i(vdd_entered) - i(vdds_entered)

* windows: awake before sleep, the last 0.5 us of sleep, the last 1 us
let before_window = (time ge (enter_time - 0.5u)) and (time le enter_time)
let sleep_window = (time ge (wake_time - 0.5u)) and (time le wake_time)
let tail_window = time ge (stop_time - 1u)
let before_points = mean(before_window) * length(time)
let sleep_points = mean(sleep_window) * length(time)
let tail_points = mean(tail_window) * length(time)

* the awake row's current before it sleeps is the reference, and about 53 Ib
* (five branches of the bias and 48 tail units), so a 60th of it is a low estimate of Ib
let reference = mean(entered * before_window) / mean(before_window)
let spread_before = vecmax(abs(entered - reference) * before_window) / reference
let ib_low = reference / 60

* SLEEP falling, the first point under half supply after it rose
let falling_asleep = v(sleep_asleep) lt half_supply
let falling_entered = (v(sleep_entered) lt half_supply) and (time gt (enter_time + 0.1u))
let fall_asleep = vecmin(time + (1 - falling_asleep))
let fall_entered = vecmin(time + (1 - falling_entered))

* The band is 2 % of the row's final current. The sleep current must lie
* outside it and the row must hold steady inside it over the last 1 us, or
* the window would hold no wake-up; the time is that of the first point
* after which the current stays inside.
let final_asleep = mean(asleep * tail_window) / mean(tail_window)
let final_entered = mean(entered * tail_window) / mean(tail_window)
let sleep_asleep_current = mean(asleep * sleep_window) / mean(sleep_window)
let sleep_entered_current = mean(entered * sleep_window) / mean(sleep_window)
let spread_asleep = vecmax(abs(asleep - final_asleep) * tail_window) / final_asleep
let spread_entered = vecmax(abs(entered - final_entered) * tail_window) / final_entered
let outside_asleep = abs(asleep - final_asleep) gt (0.02 * final_asleep)
let outside_entered = abs(entered - final_entered) gt (0.02 * final_entered)
let last_asleep = vecmax(time * outside_asleep)
let last_entered = vecmax(time * outside_entered)
let inside_asleep = vecmin(time + (time le last_asleep))
let inside_entered = vecmin(time + (time le last_entered))
let wake_powerup_us = 1e6 * (inside_asleep - fall_asleep)
let wake_awake_us = 1e6 * (inside_entered - fall_entered)
let wake_us = (wake_powerup_us + wake_awake_us + abs(wake_powerup_us - wake_awake_us)) / 2

* the start-up branches over the last 1 us
let startup_asleep = mean(-i(vdds_asleep) * tail_window) / mean(tail_window)
let startup_entered = mean(-i(vdds_entered) * tail_window) / mean(tail_window)
let startup_fraction = (startup_asleep + startup_entered + abs(startup_asleep - startup_entered)) / 2 / ib_low
let ratio_asleep = final_asleep / reference
let ratio_entered = final_entered / reference

let reference_ua = 1e6 * reference
let final_asleep_ua = 1e6 * final_asleep
let final_entered_ua = 1e6 * final_entered
let sleep_powerup_ua = 1e6 * sleep_asleep_current
let sleep_awake_ua = 1e6 * sleep_entered_current
let bias_sleep_ua = (sleep_powerup_ua + sleep_awake_ua + abs(sleep_powerup_ua - sleep_awake_ua)) / 2
let fall_asleep_us = 1e6 * fall_asleep
let fall_entered_us = 1e6 * fall_entered
echo "wake_reference_ua = $&reference_ua"
echo "wake_final_powerup_ua = $&final_asleep_ua"
echo "wake_final_awake_ua = $&final_entered_ua"
echo "wake_before_spread = $&spread_before"
echo "wake_sleep_powerup_ua = $&sleep_powerup_ua"
echo "wake_sleep_awake_ua = $&sleep_awake_ua"
echo "wake_fall_powerup_us = $&fall_asleep_us"
echo "wake_fall_awake_us = $&fall_entered_us"
echo "wake_final_spread_powerup = $&spread_asleep"
echo "wake_final_spread_awake = $&spread_entered"
echo "wake_startup_fraction = $&startup_fraction"

let awake_before = (before_points ge 10) and (reference gt 5u) and (spread_before lt 0.01)
let asleep_off = (sleep_points ge 10) and (sleep_asleep_current lt 0.02 * final_asleep) and (sleep_entered_current lt 0.02 * final_entered)
let falls = (abs(fall_asleep - wake_time) lt 1n) and (abs(fall_entered - wake_time) lt 1n)
let finals = (tail_points ge 10) and (abs(ratio_asleep - 1) le 0.1) and (abs(ratio_entered - 1) le 0.1) and (spread_asleep lt 0.01) and (spread_entered lt 0.01) and (startup_fraction lt 0.01)
let windows = (last_asleep ge fall_asleep) and (last_entered ge fall_entered) and (last_asleep lt (stop_time - 1u)) and (last_entered lt (stop_time - 1u))
let valid = awake_before and asleep_off and falls and finals and windows
if asleep_off
  echo "bias_sleep_ua = $&bias_sleep_ua"
else
  echo "wake: no sleep window or the bias not off in sleep, no sleep current"
end
if valid
  echo "wake_powerup_us = $&wake_powerup_us"
  echo "wake_awake_us = $&wake_awake_us"
  echo "wake_us = $&wake_us"
else
  echo "wake: awake $&awake_before, off in sleep $&asleep_off, falls $&falls, finals $&finals, windows $&windows; no figure"
end
.endc
.end

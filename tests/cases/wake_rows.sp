.param wake_start={twake+50p}
.param enter_start={tenter+50p}
.param asleep_kick={max(asleep_overshoot, 0)}
.param entered_kick={max(entered_overshoot, 0)}

* a step of asleep_bump over the second half of asleep_bump_end after SLEEP
* falls, which takes the row out of the band again
.param asleep_bump_start={twake+50p+asleep_bump_end/2}
.param asleep_bump_stop={twake+50p+asleep_bump_end}

* SLEEP of each row, crossing half the supply at wake_start
vsleep_asleep sleep_asleep 0 pwl(0 {vdd} {twake} {vdd} {twake+100p} {asleep_low})
vsleep_entered sleep_entered 0 pwl(0 0 {tenter} 0 {tenter+100p} {vdd} {twake} {vdd} {twake+100p} {entered_low})

* The row's whole current is drawn through vdd_*, and the start-up share of it
* is moved over to vdds_*, so the two sources add up to the row's current.
vdd_asleep supply_asleep 0 0
vdds_asleep startup_asleep 0 0
btotal_asleep supply_asleep 0 i = time < wake_start ? asleep_sleep
+ : asleep_final * (1 + asleep_overshoot * exp(-(time - wake_start) / asleep_tau)
+ + (time > asleep_bump_start && time < asleep_bump_stop ? asleep_bump : 0))
bstartup_asleep startup_asleep supply_asleep i = time < wake_start ? 0
+ : asleep_hold + asleep_kick * asleep_final * exp(-(time - wake_start) / asleep_tau)

* the running row, with a ripple of entered_ripple at 10 MHz before it sleeps
vdd_entered supply_entered 0 0
vdds_entered startup_entered 0 0
btotal_entered supply_entered 0 i = time < enter_start ? entered_awake * (1 + entered_ripple * sin(time * 6.2832e7))
+ : time < wake_start ? entered_sleep
+ : entered_final * (1 + entered_overshoot * exp(-(time - wake_start) / entered_tau))
bstartup_entered startup_entered supply_entered i = time < wake_start ? 0
+ : entered_hold + entered_kick * entered_final * exp(-(time - wake_start) / entered_tau)

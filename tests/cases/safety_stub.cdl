* Stand-in for sw_bnd_inv_x8 with ideal waveforms and the kit's npn13G2 as Q1, for the tests of the
* safety bench

* A's resting level, period and slew pick the run, 0 to 8 in the order of the bench's sweep of its
* 2 and 6 ns periods. The stub reads them from A, because the bench alters A's source in place of
* its parameters. Until 100 ps A sits at its resting level. At 140 ps A has left that level by all
* of VDD at a 20 ps slew, by near 0.24 VDD at 100 ps and by near 0.06 VDD at 400 ps. At 2 ns a run
* resting high has A high again at the 2 ns period and still low at 6 ns, and a run resting low is
* taken as one at 2 ns. Until 2 ns every run behaves as run 0 with its least values, and the run's
* own values take over by 2.05 ns. A pulse of the periods from 2.2 to 3 ns, from rest low, thus
* has both its edges as run 0 and then rests as the run at 2 ns of its slew.
* The test sets stub_extreme, the run that holds the greatest VCE, reverse VEB and forward VBE
* on the falling edge, and stub_stuck_from, the first run in which Y rises only to 0.4 VDD.
* The least share of the 6 ns runs is in the run stub_extreme, or in the first 6 ns run when that
* is earlier, and that of the 2 ns runs in the run stub_tmin_least.
* The forward VBE on the falling edge of a 2 ns run rises by stub_growth_step in each of its
* periods 1 to stub_growth_periods, counting from 0, and stays flat after them. Each step comes
* 30 ps before its period starts, while A is at a rail.
* The forward VBE on Y's rise grows by stub_pulse_step where the high phase of A before it lasted
* from stub_pulse_from to stub_pulse_to ns, timed between A's crossings of VDD/2, as in a pulse
* of the bench's periods from 2.2 to 3 ns.
* The run stub_stop_run ends early, at 7.1 ns in a 2 ns run, one edge before its fourth period
* ends, and at 9.1 ns, A's last rise, in a 6 ns run. Q1 draws its currents from the ideal
* sources on QB and Y, so they follow its Nx alone.
.SUBCKT sw_bnd_inv_x8 Y A VDD VSS
.param reverse_on = 1
.param undershoot_on = 1

* run from A
* Each held node follows A until its time and keeps that value after it.
brest_follow VSS rest_held i = (time < 90p ? 1m : 0) * v(A, rest_held)
crest_held rest_held VSS 1f
bslew_follow VSS slew_held i = (time < 140p ? 1m : 0) * v(A, slew_held)
cslew_held slew_held VSS 1f
bperiod_follow VSS period_held i = (time < 2n ? 1m : 0) * v(A, period_held)
cperiod_held period_held VSS 1f
bknown known VSS v = min(max((time - 2n) / 50p, 0), 1)
bmoved moved VSS v = abs(v(slew_held, rest_held)) / v(VDD, VSS)
brun run VSS v = (v(rest_held, VSS) > 0.5 * v(VDD, VSS) ? 6 * (v(period_held, VSS) < 0.5 * v(VDD, VSS)) : 3)
+ + (v(moved, VSS) < 0.6) + (v(moved, VSS) < 0.15)

* run's values
bindex index VSS v = v(known, VSS) * v(run, VSS)
bextreme extreme VSS v = v(known, VSS) * (abs(v(run, VSS) - {stub_extreme}) < 0.5)
bleast least_share VSS v = v(known, VSS) * ((abs(v(run, VSS) - {max(stub_extreme, 6)}) < 0.5)
+ + (abs(v(run, VSS) - {stub_tmin_least}) < 0.5))
bstuck stuck VSS v = v(known, VSS) * (v(run, VSS) > {stub_stuck_from - 0.5})
bstops stops VSS v = v(known, VSS) * (abs(v(run, VSS) - {stub_stop_run}) < 0.5)
bgrowth growth VSS v = v(known, VSS) * (v(run, VSS) < 5.5) * {stub_growth_step}
+ * min(max(floor((time - 70p) / 2n), 0), {stub_growth_periods})
* length of A's last high phase, 1 V a ns
* high_time counts while A is high and drops to 0 when A falls. phase follows it while A is high
* and holds it after. Both start from 0 at the operating point, where neither node may float. The
* step waits for A's fall to cross VDD/2, so that it never takes the length of a phase still counting.
bhigh_count VSS high_time i = (v(A, VSS) > 0.5 * v(VDD, VSS) ? (time > 0 ? 1u : -1m * v(high_time, VSS))
+ : -1m * v(high_time, VSS))
chigh_time high_time VSS 1f
bphase_follow VSS phase i = (v(A, VSS) > 0.5 * v(VDD, VSS) || time <= 0 ? 1m : 0) * v(high_time, phase)
cphase phase VSS 1f
bpulse pulse_step VSS v = {stub_pulse_step} * (v(A, VSS) < 0.5 * v(VDD, VSS))
+ * (v(phase, VSS) > {stub_pulse_from}) * (v(phase, VSS) < {stub_pulse_to})
bundershoot undershoot VSS v = {undershoot_on} * (0.01 + 0.005 * v(index, VSS) + v(extreme, VSS) * (0.07 - 0.005 * v(index, VSS)))
breverse reverse VSS v = {reverse_on} * (0.3 + 0.03 * v(index, VSS) + v(extreme, VSS) * (0.4 - 0.03 * v(index, VSS)))
bfall fall_forward VSS v = 0.86 + 0.005 * v(index, VSS) + v(extreme, VSS) * (0.09 - 0.005 * v(index, VSS))
+ + v(growth, VSS)
brise rise_forward VSS v = 0.84 - 0.34 * v(least_share, VSS) + v(pulse_step, VSS)
bswing swing VSS v = 1 - 0.6 * v(stuck, VSS)

* lags of A
* Y and QB follow a 20 ps lag of A, and the forward pulse on QB stays flat until Y has settled, so
* that the peak current is flat over many time steps. Without Q1's self-heating its samples then
* agree within 0.02% from period to period, well inside the 1% by which the deck judges the growth
* of the peak. A parabolic pulse on A itself gave a peak that the time step sampled up to 1.6%
* apart from period to period at a 20 ps slew. The 20 ps lag less a 60 ps lag is a pulse on each
* edge of A, of the edge's sign.
bfollow follow VSS v = v(A, VSS)
rfast follow fast 20k
cfast fast VSS 1f
rslow follow slow 60k
cslow slow VSS 1f

* Y: inverse of A's lag, below VSS by the undershoot while A is high
by Y VSS v = v(swing, VSS) * v(VDD, fast) - v(undershoot, VSS) * v(fast, VSS) / v(VDD, VSS)

* QB - Y: a forward pulse on each edge of A, reverse bias while Y is high
bbase QB Y v = (1 - exp(-pow(v(fast, slow) / 15m, 2)))
+ * (v(fast, slow) > 0 ? v(fall_forward, VSS) : v(rise_forward, VSS))
+ - v(reverse, VSS) * pow(v(VDD, fast) / v(VDD, VSS), 4)

* early end: a current that flips with the sign of its own node leaves the transient no step
bstop stop VSS i = v(stops, VSS) * (time > (v(index, VSS) > 5.5 ? 9.1n : 7.1n)) * (v(stop, VSS) > 0 ? 1m : -1m)
rstop stop VSS 1g

* pull-up boost
XQ1 VDD QB Y VSS npn13G2 Nx=2
.ENDS

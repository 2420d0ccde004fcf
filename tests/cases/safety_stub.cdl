* Stand-in for sw_bnd_inv_x8 with ideal waveforms and the kit's npn13G2 as Q1, for the tests of the
* safety bench

* The bench's period and slew pick the run, 0 to 5 in the order of its sweep. The stub reads
* them from A, because the bench alters A's source in place of its parameters. 40 ps into A's
* first fall, A is below 0.4 VDD at a 20 ps slew, near 0.76 VDD at 100 ps and 0.94 VDD at
* 400 ps. At 2 ns, A is high again at the 2 ns period and still low at 6 ns. Until 2 ns every
* run behaves as run 0 with its least values, and the run's own values take over by 2.05 ns.
* The test sets stub_extreme, the run that holds the greatest VCE, reverse VEB and forward VBE
* on the falling edge, and stub_stuck_from, the first run in which Y rises only to 0.4 VDD.
* The least share of the 6 ns runs is in the run stub_extreme, or in the first 6 ns run when that
* is earlier, and that of the 2 ns runs in the run stub_tmin_least.
* The run stub_stop_run ends early, at A's last rise. Q1 draws its currents from the ideal sources
* on QB and Y, so they follow its Nx alone.
.SUBCKT sw_bnd_inv_x8 Y A VDD VSS
.param reverse_on = 1
.param undershoot_on = 1

* run from A
* Each held node follows A until its time and keeps that value after it.
bslew_follow VSS slew_held i = (time < 140p ? 1m : 0) * v(A, slew_held)
cslew_held slew_held VSS 1f
bperiod_follow VSS period_held i = (time < 2n ? 1m : 0) * v(A, period_held)
cperiod_held period_held VSS 1f
bknown known VSS v = min(max((time - 2n) / 50p, 0), 1)
brun run VSS v = 3 * (v(period_held, VSS) < 0.5 * v(VDD, VSS)) + (v(slew_held, VSS) > 0.4 * v(VDD, VSS))
+ + (v(slew_held, VSS) > 0.85 * v(VDD, VSS))

* run's values
bindex index VSS v = v(known, VSS) * v(run, VSS)
bextreme extreme VSS v = v(known, VSS) * (abs(v(run, VSS) - {stub_extreme}) < 0.5)
bleast least_share VSS v = v(known, VSS) * ((abs(v(run, VSS) - {max(stub_extreme, 3)}) < 0.5)
+ + (abs(v(run, VSS) - {stub_tmin_least}) < 0.5))
bstuck stuck VSS v = v(known, VSS) * (v(run, VSS) > {stub_stuck_from - 0.5})
bstops stops VSS v = v(known, VSS) * (abs(v(run, VSS) - {stub_stop_run}) < 0.5)
bundershoot undershoot VSS v = {undershoot_on} * (0.01 + 0.005 * v(index, VSS) + v(extreme, VSS) * (0.07 - 0.005 * v(index, VSS)))
breverse reverse VSS v = {reverse_on} * (0.3 + 0.03 * v(index, VSS) + v(extreme, VSS) * (0.4 - 0.03 * v(index, VSS)))
bfall fall_forward VSS v = 0.86 + 0.01 * v(index, VSS) + v(extreme, VSS) * (0.09 - 0.01 * v(index, VSS))
brise rise_forward VSS v = 0.84 - 0.34 * v(least_share, VSS)
bswing swing VSS v = 1 - 0.6 * v(stuck, VSS)

* Y: inverse of A, below VSS by the undershoot while A is high
by Y VSS v = v(swing, VSS) * v(VDD, A) - v(undershoot, VSS) * v(A, VSS) / v(VDD, VSS)

* QB - Y: a forward pulse on each edge of A, reverse bias while Y is high
* A leads a copy of itself delayed by 5 ps while it rises, which picks the forward VBE.
bfollow follow VSS v = v(A, VSS)
rlag follow lag 5k
clag lag VSS 1f
bbase QB Y v = 4 * v(A, VSS) * v(VDD, A) / (v(VDD, VSS) * v(VDD, VSS))
+ * (v(A, lag) > 0 ? v(fall_forward, VSS) : v(rise_forward, VSS))
+ - v(reverse, VSS) * pow(v(VDD, A) / v(VDD, VSS), 4)

* early end: a current that flips with the sign of its own node leaves the transient no step
bstop stop VSS i = v(stops, VSS) * (time > (v(index, VSS) > 2.5 ? 9.1n : 3.1n)) * (v(stop, VSS) > 0 ? 1m : -1m)
rstop stop VSS 1g

* pull-up boost
XQ1 VDD QB Y VSS npn13G2 Nx=2
.ENDS

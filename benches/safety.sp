device safety of Q1 in a sw_bnd cell

* PARAMETERS
.param cload = 0.5p

* TIME STEP
* At ngspice's default truncation bounds (chgtol 10 fC, trtol 7) only the maximum step set
* the step, and 5 ps in place of 2 ps moved the peak current by up to 5%. With chgtol at
* 0.01 fC, well below the charge in Q1's junctions, and trtol at 1, the step follows the
* truncation error, and the maximum step only caps it between edges. A cap of 40 ps moved no
* figure by more than 1% against 20 ps (doc/ci_budget.rst).
.option chgtol=1e-17 trtol=1

* FIXTURE
* benches/safety.py adds the cell after the title line, with 0 V sources in series with Q1's
* collector, base and emitter, and its instance xdut with the driven input on A, the output on Y
* and the other inputs where Y follows A. A is a clock that rests at its first level until its
* first edge.
vsupply vdd 0 {vdd}
vin a 0 pulse(0 {vdd} 100p 10p 10p 1n 2n)
vload y load 0
cy load 0 {cload}

* OBSERVATIONS
* vce_peak                collector less emitter of Q1
* veb_reverse_peak        emitter less base of Q1
* ic_peak_per_emitter_ma  collector current of Q1 over its Nx, both edges
* q1_share_pct            emitter charge of Q1 over the load charge, from the start of A's
*                         second fall until Y crosses VDD/2, at 6 ns
* q1_share_tmin_pct       the same at T_min
.control
* In a let line ngspice 45 reads > and < as output redirects, so that 1 > 2 gives 1 and
* leaves a file named 2. Control lines therefore compare with gt, lt, eq, and and or.
let vce_worst = 0
let veb_worst = 0
let ic_worst = 0
let share_least = 1000
let runs = 0
let finished = 0
let share_runs = 0
let shares = 0
let tmin_least = 1000
let tmin_runs = 0
let tmin_shares = 0
let short_runs = 0
let settled_runs = 0
let undecided = 0

* SWEEP
* The 2 ns period is T_min. Its runs start from each resting state of A and go on until the peak
* collector current no longer grows. The periods from 2.2 to 3 ns give A one pulse of 1.1 to
* 1.5 ns from rest low. The rise after such a pulse starts while Y is still falling at 2 pF, from
* X and QB where the pulse left them, so a single pulse can drive Q1 harder than any clock. The
* 6 ns period lets Y settle at 1 pF and above, where the T_min run under-reads the reverse VEB,
* and lets QB come nearer Y before Y falls, where the T_min run under-reads the collector current
* at small loads. The share is taken from it, since at 2 pF and a slow input Y may not reach
* VDD/2 within T_min.
foreach period_value 2n 2.2n 2.4n 2.5n 2.6n 2.8n 3n 6n
  let pulse = $period_value gt 2n and $period_value lt 6n
  set rest_values = ( 1 )
  if $period_value eq 2n
    set rest_values = ( 1 0 )
  end
  if pulse
    set rest_values = ( 0 )
  end
  foreach rest_value $rest_values
    foreach slew_value 20p 100p 400p

      * edges of A
      * A rests high (1) or low (0) and leaves that level at 100 ps. The slew is the 20% to 80% time
      * of a straight ramp. The run alters the source in place of alterparam and reset, which
      * expand the whole netlist and the kit's models again.
      let high = @vsupply[dc]
      let ramp = $slew_value / 0.6
      let first = 100p
      let half_period = $period_value / 2
      let rest_level = $rest_value * high
      let other_level = high - rest_level
      let width = half_period - ramp
      alter @vin[pulse] = [ $&rest_level $&other_level $&first $&ramp $&ramp $&width $period_value ]

      * A's second fall and the edge after it, which bound the share
      let second_fall = first + (3 - $rest_value) * half_period
      let next_edge = second_fall + half_period

      * periods of the run
      * A T_min run first gives A four periods, then twice as many while its last period raised the
      * peak current by more than 1%, up to 32. A pulse ends where A's next period would start.
      let periods = 4
      if pulse
        let periods = 1
      end
      let growing = 1
      while growing

        * end of the run
        * At T_min a run ends where A's next period would start. At 6 ns A has four edges, and the
        * run ends 1.5 ns after A's last rise, past the last peak of that falling edge at 2 pF and a
        * 400 ps slew.
        let stop = first + periods * $period_value
        if $period_value eq 6n
          let stop = first + 3 * half_period + 1.5n
        end

        * share alone at 6 ns
        * When every 2 ns run found Y and QB settled before each edge, a 6 ns run only repeats
        * their edges and is kept for the share. It then stops T_min/2 after A's second fall, by
        * which time the 2 ns runs had Y at its rail.
        if $period_value eq 6n and settled_runs eq short_runs and short_runs gt 0
          let stop = second_fall + 1n
        end

        tran 1p $&stop 0 40p
        let complete = vecmax(time) gt 0.999 * stop

        * growth in the last period
        let growing = 0
        if $period_value eq 2n and complete
          let earlier = time lt (stop - $period_value)
          let earlier_peak = vecmax(earlier * v(xdut.q1_collector_ma))
          let last_peak = vecmax((1 - earlier) * v(xdut.q1_collector_ma))
          if last_peak gt 1.01 * earlier_peak
            if periods lt 32
              let growing = 1
              let periods = 2 * periods
            else
              let undecided = undecided + 1
            end
          end
        end
      end
      let runs = runs + 1
      if complete
        let finished = finished + 1
      end

      * peaks
      let vce = v(xdut.q1_collector) - v(xdut.q1_emitter)
      if vecmax(vce) gt vce_worst
        let vce_worst = vecmax(vce)
      end
      let veb = v(xdut.q1_emitter) - v(xdut.q1_base)
      if vecmax(veb) gt veb_worst
        let veb_worst = vecmax(veb)
      end
      if vecmax(v(xdut.q1_collector_ma)) gt ic_worst
        let ic_worst = vecmax(v(xdut.q1_collector_ma))
      end

      * state before each later edge at T_min
      * Settled means Y within half a percent of VDD of its rail, and QB as close to Y, where MB
      * holds it. At 10 fF and typ, QB 60 mV nearer Y raised the falling edge's current by 10%.
      * Y's rail before the second edge is A's resting level, and it alternates after that.
      if $period_value eq 2n
        let short_runs = short_runs + 1
        let margin = 0.005 * v(vdd)[0]
        let unsettled = 0
        let edge_number = 1
        let rail = $rest_value * v(vdd)[0]
        while edge_number lt 2 * periods
          let edge_time = first + edge_number * half_period
          let y_edge = -1
          let qb_edge = -1
          if complete
            meas tran y_edge find v(y) at=$&edge_time >> measures.txt
            meas tran qb_edge find v(xdut.q1_base) at=$&edge_time >> measures.txt
          end
          if abs(y_edge - rail) gt margin or abs(qb_edge - y_edge) gt margin
            let unsettled = unsettled + 1
          end
          let rail = v(vdd)[0] - rail
          let edge_number = edge_number + 1
        end
        if unsettled eq 0
          let settled_runs = settled_runs + 1
        end
      end

      * share of the rise on A's second fall
      if not pulse
        * The measures print "name = value", which signoff would read as figures, so they go to
        * measures.txt in the run folder. A failed measure still reports on the console, and keeps
        * the -1 set here, so no share is taken from it. At T_min the share counts only where Y
        * crosses VDD/2 before A's next rise.
        let half = v(vdd)[0] / 2
        let top = 0.99 * v(vdd)[0]
        let edge = -1
        let crossing = -1
        let measured = 0
        meas tran edge when v(a)=$&top fall=2 >> measures.txt
        if edge gt 0
          meas tran crossing when v(y)=$&half rise=1 td=$&edge >> measures.txt
        end
        if complete and crossing gt edge and edge gt 0 and crossing lt next_edge
          meas tran emitter_charge integ i(v.xdut.vq1_emitter) from=$&edge to=$&crossing >> measures.txt
          meas tran load_charge integ i(vload) from=$&edge to=$&crossing >> measures.txt
          let share = 100 * emitter_charge / load_charge
          let measured = 1
        end
        if $period_value eq 6n
          let share_runs = share_runs + 1
          if measured
            let shares = shares + 1
            if share lt share_least
              let share_least = share
            end
          end
        else
          let tmin_runs = tmin_runs + 1
          if measured
            let tmin_shares = tmin_shares + 1
            if share lt tmin_least
              let tmin_least = share
            end
          end
        end
      end
    end
  end
end

* FIGURES
* The peaks are printed only when every run finished and no run at T_min still grew in its 32nd
* period, and the share only when every 6 ns run finished and gave one. Otherwise the starting
* values or the worst of fewer runs would print, where a missing figure voids the point in
* signoff.
if finished eq runs and runs gt 0 and undecided eq 0
  echo "vce_peak = $&vce_worst"
  echo "veb_reverse_peak = $&veb_worst"
  echo "ic_peak_per_emitter_ma = $&ic_worst"
end
if undecided gt 0
  echo "no peaks: the peak collector current still grew in the 32nd period in $&undecided of $&tmin_runs runs at T_min"
end
if finished lt runs or runs eq 0
  echo "no peaks: $&finished of $&runs runs reached their stop time"
end
if settled_runs eq short_runs and short_runs gt 0
  echo "Y and QB settled before every edge at T_min, so the 6 ns runs gave the share alone"
end
if shares eq share_runs and shares gt 0
  echo "q1_share_pct = $&share_least"
else
  echo "no q1_share_pct: Y crossed VDD/2 in $&shares of $&share_runs runs at 6 ns"
end
if tmin_shares eq tmin_runs and tmin_shares gt 0
  echo "q1_share_tmin_pct = $&tmin_least"
else
  echo "no q1_share_tmin_pct: Y crossed VDD/2 before A rose again in $&tmin_shares of $&tmin_runs runs at T_min"
end
.endc

.end

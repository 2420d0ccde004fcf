device safety of sw_bnd_inv_x8 from a copy of Q1, at T_min from each resting state of A and after single pulses

* The run folder holds header.spice, the corner's models and vdd, and cell.spice, the netlist.
.include header.spice
.include cell.spice

* PARAMETERS
.param cload = 0.5p
.param nx = 2

* TIME STEP
.option chgtol=1e-17 trtol=1

* FIXTURE
vsupply vdd 0 {vdd}
vin a 0 pulse(0 {vdd} 100p 10p 10p 1n 2n)
xdut y a vdd 0 sw_bnd_inv_x8
vload y load 0
cy load 0 {cload}

* Q1 COPY
* Every terminal of Q1 sits on a net we observe (VDD, QB, Y, VSS), so a copy driven by the same
* voltages carries Q1's currents without loading the cell. nx must equal Q1's Nx in the netlist.
ebase base_copy 0 xdut.qb 0 1
eemitter y_copy 0 y 0 1
vcollector vdd collector_copy 0
vemitter emitter_copy y_copy 0
xq1copy collector_copy base_copy emitter_copy 0 npn13G2 Nx={nx}
bemitter_ma collector_ma 0 v = 1000 * i(vcollector) / {nx}

* RUNS
* Each T_min run gives A 16 periods, past the eighth, where the peak current of sw_bnd_inv_x8
* stops growing. Each 6 ns run gives A four edges from A high and ends 1.5 ns after the last. Each
* pulse from A low lasts half its period and is not repeated, and the run ends 1.5 ns after A's
* fall, later than the bench's.
.control
let vce_worst = 0
let veb_worst = 0
let ic_worst = 0
let high = @vsupply[dc]
compose pulse_periods values 2.2n 2.4n 2.5n 2.6n 2.8n 3n
* runs 1 and 2 at T_min from A high and from A low, run 3 at 6 ns from A high, runs 4 to 9
* single pulses of 2.2 to 3 ns periods from A low
foreach run_value 1 2 3 4 5 6 7 8 9
  foreach slew_value 20p 100p 400p
    let ramp = $slew_value / 0.6
    let period = 2n
    let start = high
    let stop = 100p + 16 * period
    if $run_value eq 2
      let start = 0
    end
    if $run_value eq 3
      let period = 6n
      let stop = 100p + 1.5 * period + 1.5n
    end
    let repeat = period
    if $run_value gt 3
      let period = pulse_periods[$run_value - 4]
      let start = 0
      let stop = 100p + period / 2 + 1.5n
      let repeat = 100n
    end
    let other = high - start
    let width = period / 2 - ramp
    alter @vin[pulse] = [ $&start $&other 100p $&ramp $&ramp $&width $&repeat ]
    tran 1p $&stop 0 40p
    if vecmax(v(vdd) - v(y)) gt vce_worst
      let vce_worst = vecmax(v(vdd) - v(y))
    end
    if vecmax(v(y) - v(xdut.qb)) gt veb_worst
      let veb_worst = vecmax(v(y) - v(xdut.qb))
    end
    if vecmax(v(collector_ma)) gt ic_worst
      let ic_worst = vecmax(v(collector_ma))
    end
  end
end
echo "vce_peak = $&vce_worst"
echo "veb_reverse_peak = $&veb_worst"
echo "ic_peak_per_emitter_ma = $&ic_worst"
.endc

.end

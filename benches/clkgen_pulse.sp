CORBI clkgen_pulse: short clk pulses after a long level, overlap of the two phases
.include benches/fixture.spice

vdd vdd 0 {vdd}

* clk from a 1 ns edge through a kit buffer, as clk_drive; each run sets the pulse below
vclk raw 0 pulse(0 {vdd} 20n 1n 1n 7n 1u)
xbuf raw 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
xgen clk p1 p1b p1e p2 p2b p2e vdd 0 clkgen

* sc_network as the load, its signal ports held at vcm through 1 kohm
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 100
rvin vcm_source vin 1k
rx1 vcm_source x1 1k
rv1 vcm_source v1 1k
rx2 vcm_source x2 1k
rvout vcm_source vout 1k
xnet vin vcm x1 v1 x2 vout p1 p1b p1e p2 p2b p2e vdd 0 sc_network

.option method=gear
.control
save v(vdd) v(clk) v(p1) v(p1b) v(p1e) v(p2e)
op
let supply = v(vdd)
set level = "$&supply"
set overlap = 0
set partial = 0
set unrecovered = 0
set runs = 0

* Each run starts from the operating point at one clk level, so the level before the pulse is
* as long as it can be. The pulse is its width at half level, with 1 ns edges at the source.
* Widths run from the longest down, so the shortest whole phase is the last of an unbroken run.
* polarity 1 is a high pulse, which starts phase 1; 0 is a low pulse, which starts phase 2
foreach polarity 1 0
  set shortest = 0
  set unbroken = 1
  foreach width 12 11 10 9 8 7.5 7 6.5 6 5.5 5 4.5 4 3.5 3
    let pw = ($width - 1) * 1n
    if $polarity eq 1
      alter @vclk[pulse] = [ 0 $level 20n 1n 1n $&pw 1u ]
    else
      alter @vclk[pulse] = [ $level 0 20n 1n 1n $&pw 1u ]
    end
    tran 0.05n 100n 0 0.5n
    let level = $level
    let half = level / 2

    * phase 1 counts p1b from vdd; p2 and p2b close no switch and are left out
    let side1 = max(max(v(p1e), v(p1)), level - v(p1b))
    let side2 = v(p2e)
    let closed1 = min(min(v(p1e), v(p1)), level - v(p1b))
    let together = vecmax(min(side1, side2)) / level * 100
    let last = length(side1) - 1
    if $polarity eq 1
      let reach = vecmax(side1) / level
      let whole = vecmax(closed1) / level
      let back = min(side2[last], level - side1[last]) / level
    else
      let reach = vecmax(side2) / level
      let whole = reach
      let back = min(closed1[last], level - side2[last]) / level
    end

    * width at the clk pin
    if $polarity eq 1
      meas tran pin_start when v(clk)=$&half rise=1
      meas tran pin_end when v(clk)=$&half fall=1
    else
      meas tran pin_start when v(clk)=$&half fall=1
      meas tran pin_end when v(clk)=$&half rise=1
    end
    let pin_ns = (pin_end - pin_start) / 1n

    if whole ge 0.9
      set outcome = whole
      if $unbroken eq 1
        set shortest = "$&pin_ns"
      end
    else
      set unbroken = 0
      if reach lt 0.1
        set outcome = swallowed
      else
        set outcome = partial
        let count = $partial + 1
        set partial = "$&count"
      end
    end
    if back lt 0.9
      let count = $unrecovered + 1
      set unrecovered = "$&count"
    end
    let worst = max($overlap, together)
    set overlap = "$&worst"

    * a run counts only if every figure above was computed
    let done = $runs + 1 + 0 * (together + reach + whole + back + pin_ns)
    set runs = "$&done"
    if $polarity eq 1
      set name = high
    else
      set name = low
    end
    echo "$name pulse $width ns, $&pin_ns ns at the clk pin: $outcome, phases together $&together %"
    destroy
  end
  if $shortest eq 0
    echo "error: no $name pulse up to 12 ns gave a whole phase"
  else
    if $polarity eq 1
      echo "shortest_high_ns = $shortest"
    else
      echo "shortest_low_ns = $shortest"
    end
  end
end

if $runs eq 30
  echo "overlap_pct = $overlap"
  echo "partial_phases = $partial"
  echo "unrecovered_runs = $unrecovered"
else
  echo "error: $runs of 30 runs measured"
end
.endc
.end

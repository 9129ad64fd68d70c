OLKA foot bench: one olka_c2sk_1 leaf on one olka_skfoot_4, written and held in DC
* Each case moves the inputs with a level s (volts):
*   write down   A = B = s             written when x_ is within 10% of VSS
*   write up     A = B = s             written when x_ is within 10% of VDD
*   hold high    one input at VDD, the other at s, x_ held within 10% of VDD
*   hold low     one input at 0, the other at s, x_ held within 10% of VSS
* The flag of a case is its result at the nominal level. Its margin in mV is how far
* the level can move from nominal toward the failing side before the result flips,
* found by bisection between -VDD and 2 VDD; it is negative when the nominal level fails.
* The leaf's x_ is probed as x: signoff's extracted netlist drops the trailing underscore.

.param level_a=0 level_b=0 held=0
VDD VDD 0 {vdd}
VSS VSS 0 0
VA A 0 {level_a}
VB B 0 {level_b}
xleaf A B P Q Z VDD VSS olka_c2sk_1
xfoot P Q VDD VSS olka_skfoot_4
.nodeset v(Z)={held}

.control
set num_threads=1
op
let supply_level = v(vdd)
set supply = "$&supply_level"
destroy all
set written = 1
set held = 1
set written_margin = 1e3
set held_margin = 1e3

* each case sets a = ka * s + ca * VDD, b = kb * s + cb * VDD, the old Z, x_'s target rail,
* the nominal s, and rising = 1 when it passes for a high s
foreach case 1 2 3 4 5 6
  let number = $case
  if number = 1
    set name = write_down
    set figure = write_down_margin_mv
    set ka = 1
    set ca = 0
    set kb = 1
    set cb = 0
    set z0 = 0
    set target = 0
    set rising = 1
    set nominal = $supply
  end
  if number = 2
    set name = write_up
    set figure = write_up_margin_mv
    set ka = 1
    set ca = 0
    set kb = 1
    set cb = 0
    set z0 = $supply
    set target = $supply
    set rising = 0
    set nominal = 0
  end
  if number = 3
    set name = hold_high_a
    set figure = hold_high_a_margin_mv
    set ka = 0
    set ca = 1
    set kb = 1
    set cb = 0
    set z0 = 0
    set target = $supply
    set rising = 0
    set nominal = 0
  end
  if number = 4
    set name = hold_high_b
    set figure = hold_high_b_margin_mv
    set ka = 1
    set ca = 0
    set kb = 0
    set cb = 1
    set z0 = 0
    set target = $supply
    set rising = 0
    set nominal = 0
  end
  if number = 5
    set name = hold_low_a
    set figure = hold_low_a_margin_mv
    set ka = 1
    set ca = 0
    set kb = 0
    set cb = 0
    set z0 = $supply
    set target = 0
    set rising = 1
    set nominal = $supply
  end
  if number = 6
    set name = hold_low_b
    set figure = hold_low_b_margin_mv
    set ka = 0
    set ca = 0
    set kb = 1
    set cb = 0
    set z0 = $supply
    set target = 0
    set rising = 1
    set nominal = $supply
  end

  * nominal level
  let s = $nominal
  let a = $ka * s + $ca * $supply
  let b = $kb * s + $cb * $supply
  alterparam level_a = $&a
  alterparam level_b = $&b
  alterparam held = $z0
  reset
  op
  let pass = abs(v(xleaf.x) - $target) lt 0.1 * $supply
  set flag = "$&pass"
  destroy all

  * bisection between the passing end (good) and the failing end (bad)
  let high = 2 * $supply
  let low = -$supply
  let r = $rising
  if r = 1
    set good = "$&high"
    set bad = "$&low"
  else
    set good = "$&low"
    set bad = "$&high"
  end
  repeat 12
    let s = ($good + $bad) / 2
    set level = "$&s"
    let a = $ka * s + $ca * $supply
    let b = $kb * s + $cb * $supply
    alterparam level_a = $&a
    alterparam level_b = $&b
    reset
    op
    let pass = abs(v(xleaf.x) - $target) lt 0.1 * $supply
    if pass
      set good = $level
    else
      set bad = $level
    end
    destroy all
  end
  let r = $rising
  if r = 1
    let margin = 1e3 * ($nominal - $good)
  else
    let margin = 1e3 * ($good - $nominal)
  end
  echo "$name = $flag"
  echo "$figure = $&margin"

  * worst of the write cases and of the hold cases
  let write_case = number lt 3
  if write_case
    let w = $written * $flag
    let m = min($written_margin, margin)
    set written = "$&w"
    set written_margin = "$&m"
  else
    let h = $held * $flag
    let m = min($held_margin, margin)
    set held = "$&h"
    set held_margin = "$&m"
  end
  destroy all
end

echo "written = $written"
echo "written_margin_mv = $written_margin"
echo "held = $held"
echo "held_margin_mv = $held_margin"
quit
.endc
.end

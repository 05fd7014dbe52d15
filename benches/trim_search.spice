* Offset trim search for the .control block of the residue benches, at 27 C and 1.8 V at every corner

* corner of this run
let corner_vdd = @vdd[dc]
set corner_vdd = "$&corner_vdd"
set corner_temp = "$temp"

* tester conditions
alterparam vdd = 1.8
reset
option temp = 27
alter vsource_p pwl = [ 0 0.9 1 0.9 ]
alter vsource_n pwl = [ 0 0.9 1 0.9 ]
* a bench that sets the decisions itself holds them at code 0 through the search
if $?forced_decisions
  alter vt1_source pwl = [ 0 1.8 1 1.8 ]
  alter vt2_source pwl = [ 0 1.8 1 1.8 ]
  alter vt3_source pwl = [ 0 1.8 1 1.8 ]
  alter vt4_source pwl = [ 0 0 1 0 ]
  alter vt5_source pwl = [ 0 0 1 0 ]
  alter vt6_source pwl = [ 0 0 1 0 ]
end
* the next stage holds code 0 through the search
alter vnext_up pwl = [ 0 0 1 0 ]
alter vnext_up_b pwl = [ 0 1.8 1 1.8 ]
alter vnext_mid pwl = [ 0 1.8 1 1.8 ]
alter vnext_mid_b pwl = [ 0 0 1 0 ]
alter vnext_down pwl = [ 0 0 1 0 ]
alter vnext_down_b pwl = [ 0 1.8 1 1.8 ]
echo "trim search at 27 C and 1.8 V, input at 0 V" > trim.log

* successive approximation, one cycle a bit after six settling cycles
* A rising code lowers outp - outn, so a positive residue keeps the bit. Each code goes to the
* pins just after a read, so the DAC settles through the next phase 1. The reads are kept out
* of the log, where they would look like figures.
let trim_high = 1.8
let code = 0
let bit = 256
let trial = 256
let cycle = 6
let trim_bits = 9
while bit >= 1
  let trial = code + bit
  let rest = trial
  let index = 0
  while index < trim_bits
    let level = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    if level > 0
      alter vtrim$&index dc = $&trim_high
    else
      alter vtrim$&index dc = 0
    end
    let index = index + 1
  end
  let read_time = cycle*1u + 986.5n
  stop when time > $&read_time
  if cycle = 6
    tran 1n 16u 0 5n
  else
    resume
  end
  meas tran trial_p find v(outp) at=$&read_time > /dev/null
  meas tran trial_n find v(outn) at=$&read_time > /dev/null
  let trial_residue = trial_p - trial_n
  let trial_mv = 1e3*trial_residue
  echo "trial $&trial residue_mv $&trial_mv" >> trim.log
  if trial_residue > 0
    let code = trial
  end
  delete all
  let bit = bit/2
  let cycle = cycle + 1
end

* last cycle: the neighbour of the last trial, and the better of the two is kept
if code = trial
  let other = code + 1
else
  let other = code
end
if other > 511
  let other = 511
end
let rest = other
let index = 0
while index < trim_bits
  let level = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  if level > 0
    alter vtrim$&index dc = $&trim_high
  else
    alter vtrim$&index dc = 0
  end
  let index = index + 1
end
let read_time = cycle*1u + 986.5n
stop when time > $&read_time
resume
meas tran other_p find v(outp) at=$&read_time > /dev/null
meas tran other_n find v(outn) at=$&read_time > /dev/null
let other_residue = other_p - other_n
let other_mv = 1e3*other_residue
echo "trial $&other residue_mv $&other_mv" >> trim.log
let chosen = trial
let chosen_mv = trial_mv
if abs(other_residue) < abs(trial_residue)
  let chosen = other
  let chosen_mv = other_mv
end
echo "chosen $&chosen residue_mv $&chosen_mv" >> trim.log
delete all

* back to the corner with the code on the pins
* The reset rebuilds the circuit, and with it the pin sources, but the sample keeps its mismatch.
alterparam vdd = $corner_vdd
reset
option temp = $corner_temp
let trim_high = $corner_vdd
let rest = chosen
let index = 0
while index < trim_bits
  let level = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  if level > 0
    alter vtrim$&index dc = $&trim_high
  else
    alter vtrim$&index dc = 0
  end
  let index = index + 1
end

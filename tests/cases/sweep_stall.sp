Sweep test: a divider whose stall point leaves a file named stalled and then never finishes
.param ratio = 0.5
.param stall = 0

Vin in 0 1
Rtop in out {1 - ratio}
Rbottom out 0 {ratio}
Bstall stall 0 v={stall}

.control
op
let divided = v(out)
* The point runs in its own folder, so the file marks which point stalled. The loop is
* bounded, so a sweep that never stops it ends its test minutes later with a wrong result.
if v(stall) > 0.5
  shell touch stalled
  let turns = 0
  while turns < 1e7
    let turns = turns + 1
  end
end
print divided
.endc
.end

Sweep test: a divider that can print nothing or twice, fail to converge or kill its own ngspice
.param ratio = 0.5
.param quiet = 0
.param twice = 0
.param diverge = 0
.param crash = 0

Vin in 0 1
Rtop in out {1 - ratio}
Rbottom out 0 {ratio}
Bquiet quiet 0 v={quiet}
Btwice twice 0 v={twice}
Bcrash crash 0 v={crash}

* no operating point exists for diverge = 1
Rx x 0 1k
Bx x 0 i={diverge} * (v(x) >= 0 ? 1m : -1m)

.control
op
let divided = v(out)
if v(quiet) < 0.5
  print divided
end
if v(twice) > 0.5
  print divided
end
* ngspice puts its own process id in for $$
if v(crash) > 0.5
  shell kill -9 $$
end
.endc
.end

* unit_width_mc: Monte Carlo of one rppd pair and one cap_cmim pair in the kit's mismatch corners
* Checks equations 7.5 and 7.4 with the constants that scripts/unit_width.py prints.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch
.temp 27

* two rppd units of one straight body each, long enough that the heads and the ends' term
* are small beside the body
xra ra 0 0 rppd w=2e-6 l=40e-6 b=0 m=1
xrb rb 0 0 rppd w=2e-6 l=40e-6 b=0 m=1
vra ra 0 dc 0.1
vrb rb 0 dc 0.1

* two cap_cmim units of 10 um x 10 um, each read from the current of its own source
xca ca 0 cap_cmim w=10e-6 l=10e-6
xcb cb 0 cap_cmim w=10e-6 l=10e-6
vca ca 0 dc 0 ac 1
vcb cb 0 dc 0 ac 1

.control
set num_threads=1
let runs = 1000

* The seed must be set before the first reset. The values drawn when the deck was read
* come from a time-based seed and differ from run to run.
setseed 7
reset

let res_a = vector(runs)
let res_b = vector(runs)
let cap_a = vector(runs)
let cap_b = vector(runs)
* the vectors' names differ from the nodes', which op and ac write as vectors of their own
let run = 0
dowhile run < runs
  op
  let res_a[run] = 0.1 / -i(vra)
  let res_b[run] = 0.1 / -i(vrb)
  ac lin 1 1meg 1meg
  let cap_a[run] = mag(i(vca)) / (2 * pi * 1e6)
  let cap_b[run] = mag(i(vcb)) / (2 * pi * 1e6)
  destroy
  reset
  let run = run + 1
end

* sample sigmas of the pairs' relative differences
let rdiff = res_a / res_b - 1
let cdiff = cap_a / cap_b - 1
let r_mean = mean(res_a)
let c_mean = mean(cap_a)
let r_pair_sigma = sqrt(mean((rdiff - mean(rdiff))^2) * runs / (runs - 1))
let c_pair_sigma = sqrt(mean((cdiff - mean(cdiff))^2) * runs / (runs - 1))
print r_mean r_pair_sigma
print c_mean c_pair_sigma
.endc
.end

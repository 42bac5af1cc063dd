* case4_trnoise_step: a trnoise source of one value per 500 ns, sampled 250 ns apart
* trnoise does not repeat from run to run in this ngspice, so the figure moves by a few percent
vnoise noise 0 dc 0 trnoise(1 500n 0 0)

.control
tran 10n 2000u

* sample at reset release and at the decision of each period
let total = 0
let index = 0
repeat 3999
  let release = 500n * index + 750n
  let decision = 500n * index + 1000n
  meas tran first find v(noise) at=$&release
  meas tran second find v(noise) at=$&decision
  let total = total + (second - first)^2
  let index = index + 1
end
let difference_rms = sqrt(total / 3999)
print difference_rms
.endc
.end

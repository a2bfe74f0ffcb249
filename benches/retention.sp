* dingo-bank data retention voltage of one bitcell

* standby bias, everything follows the swept supply
Vsupply vdd 0 0.6
Vwordline wordline_off 0 0
Rwwl wordline_off wwl 300
Rrwl wordline_off rwl 300
Rwbl vdd wbl 300
Rwblb vdd wblb 300
Rrbl vdd rbl 300

xdut wwl rwl wbl wblb rbl vdd 0 bitcell

* storage node forcing, switched as in the hold SNM bench
Vforceq force_q 0 0
Rforceq force_q xdut.q 1e15
Vforceqb force_qb 0 0
Rforceqb force_qb xdut.qb 1e15

.control
set wr_singlescale
set wr_vecnames

* One butterfly per supply, from 600 mV down to 30 mV in 10 mV steps. The
* first pair of sweeps starts each file afresh and every later one is
* appended as its own block with its own header.
let index = 0
while index < 58
  let supply = 0.6 - 0.01 * index
  let step = supply / 64
  alter vsupply dc = $&supply

  alter rforceqb = 1e15
  alter rforceq = 1m
  dc vforceq 0 $&supply $&step
  wrdata retention_q.dat v(xdut.q) v(xdut.qb) v(vdd)

  alter rforceq = 1e15
  alter rforceqb = 1m
  dc vforceqb 0 $&supply $&step
  wrdata retention_qb.dat v(xdut.qb) v(xdut.q) v(vdd)
  set appendwrite

  let index = index + 1
end
.endc
.end

* dingo-bank hold SNM butterfly of one bitcell

* supply and hold bias, through driver-like impedances
Vsupply vdd 0 {vdd}
Vwordline wordline_off 0 0
Rwwl wordline_off wwl 300
Rrwl wordline_off rwl 300
Rwbl vdd wbl 300
Rwblb vdd wblb 300
Rrbl vdd rbl 300

xdut wwl rwl wbl wblb rbl vdd 0 bitcell

* storage node forcing
* Each forcing source hangs on a resistor that is switched between 1 mohm and
* 1e15 ohm, so that one node at a time is driven and the cell keeps its own
* mismatch draw between the two sweeps.
Vforceq force_q 0 0
Rforceq force_q xdut.q 1e15
Vforceqb force_qb 0 0
Rforceqb force_qb xdut.qb 1e15

.control
set wr_singlescale
set wr_vecnames
let supply = @vsupply[dc]

alter rforceq = 1m
dc vforceq 0 $&supply 2m
wrdata butterfly_q.dat v(xdut.q) v(xdut.qb) v(vdd)

alter rforceq = 1e15
alter rforceqb = 1m
dc vforceqb 0 $&supply 2m
wrdata butterfly_qb.dat v(xdut.qb) v(xdut.q) v(vdd)
.endc
.end

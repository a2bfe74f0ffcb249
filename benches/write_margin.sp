* dingo-bank write margin of one bitcell

* Each write bitline is ramped slowly from vdd to 0 while the write wordline
* is held on, and the cell's own flip marks the trip. A transient is used
* rather than a DC sweep because a DC sweep of a bistable cell can settle on
* the metastable branch and report a false flip.
*   2 ns    wblb pulses low, which writes 1 from any start
*   15 ns   wbl ramps to 0 over 100 ns (write 0), then returns to vdd
*   130 ns  wblb ramps to 0 over 100 ns (write 1)
Vsupply vdd 0 {vdd}
Vwbl wbl_drive 0 pwl(0 {vdd} 15n {vdd} 115n 0 120n 0 120.1n {vdd})
Vwblb wblb_drive 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 8n 0 8.1n {vdd} 130n {vdd} 230n 0)

* wordline asserted, read port idle, through driver-like impedances
Rwwl vdd wwl 300
Vread_off read_off 0 0
Rrwl read_off rwl 300
Rrbl vdd rbl 300
Rwbl wbl_drive wbl 300
Rwblb wblb_drive wblb 300

xdut wwl rwl wbl wblb rbl vdd 0 bitcell

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 235n 0 0.2n
wrdata write_sweep.dat v(wbl_drive) v(wblb_drive) v(wbl) v(wblb) v(xdut.q) v(xdut.qb) v(vdd)
.endc
.end

* dingo-bank column alone, development of a 0 on rbl
.include $ROOT/cells/column.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* Word 0 holds a 0 over 15 words of 1. rwl0 rises as the precharge turns off, the others stay low.
.param edge = 100p
.param start = 2n
vrwl rwl_source 0 pwl(0 0 {start} 0 {start+edge} {vdd})
vprecharge precharge_source 0 pwl(0 0 {start} 0 {start+edge} {vdd})
vsense sense_source 0 pwl(0 0 {start+1.5n} 0 {start+1.5n+edge} {vdd})
vreference reference_source 0 {0.7*vdd}
rrwl rwl_source rwl0 300
rprecharge precharge_source precharge_n 300
rsense sense_source sense_enable 300
rreference reference_source vref 300
creference vref 0 2p
rdata vss data 300

* wordline load of the 15 other columns, one read access gate each
XRWL 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 w=25.2 l=0.15 ad=7.308 as=7.308 pd=51.0 ps=51.0 nf=1

xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ precharge_n sense_enable vref data data_out rbl vdd vdd vss column
cload data_out 0 10f

.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd}
+ v(xcol.xcell1.q)={vdd} v(xcol.xcell2.q)={vdd} v(xcol.xcell3.q)={vdd} v(xcol.xcell4.q)={vdd}
+ v(xcol.xcell5.q)={vdd} v(xcol.xcell6.q)={vdd} v(xcol.xcell7.q)={vdd} v(xcol.xcell8.q)={vdd}
+ v(xcol.xcell9.q)={vdd} v(xcol.xcell10.q)={vdd} v(xcol.xcell11.q)={vdd} v(xcol.xcell12.q)={vdd}
+ v(xcol.xcell13.q)={vdd} v(xcol.xcell14.q)={vdd} v(xcol.xcell15.q)={vdd}
+ v(xcol.xlatch.q)={vdd} v(xcol.xlatch.qb)=0

.save v(rwl0) v(rbl) v(vref) v(data_out)
.tran 10p {start+3n} 0 20p

* From rwl0 at half supply to rbl at vref - 100 mV, then the latch must read the 0.
.meas tran vref_level find v(vref) at={start}
.meas tran zero_ns trig v(rwl0) val={vdd/2} rise=1 targ v(rbl) val={0.7*vdd-0.1} fall=1
.meas tran output_level find v(data_out) at={start+2.9n}
.meas tran read_zero_ns param='output_level < vdd/2 ? 1e9 * zero_ns : 1e3'
.end

* Read-path rig at a steady supply: the row of read_row.spice with its supply, bias and words
* The including deck sets supply and period. Word 0 of column 0 holds a 1 over 15
* words of 0, the worst leak for a 1, and word 0 of column 1 holds a 0 over 15 words of 1.
.include $ROOT/benches/read_row.spice

vsupply vdd 0 {supply}
* delay-line bias from its own rail, so that it stays out of the supply current
* A corner can move ibias with its params, which signoff writes again after the deck, so they
* override this default.
.param ibias = 10u
vbias_rail bias_rail 0 {supply}
ibias_source bias_rail ibias {ibias}
vsleep sleep_source 0 0
vaddress2 address2_source 0 0

* stored words
.ic v(xcol0.xcell0.q)={supply} v(xcol0.xcell0.qb)=0 v(xcol1.xcell0.q)=0 v(xcol1.xcell0.qb)={supply}
.ic v(xcol0.xcell1.q)=0 v(xcol0.xcell1.qb)={supply} v(xcol1.xcell1.q)={supply} v(xcol1.xcell1.qb)=0
.ic v(xcol0.xcell2.q)=0 v(xcol0.xcell2.qb)={supply} v(xcol1.xcell2.q)={supply} v(xcol1.xcell2.qb)=0
.ic v(xcol0.xcell3.q)=0 v(xcol0.xcell3.qb)={supply} v(xcol1.xcell3.q)={supply} v(xcol1.xcell3.qb)=0
.ic v(xcol0.xcell4.q)=0 v(xcol0.xcell4.qb)={supply} v(xcol1.xcell4.q)={supply} v(xcol1.xcell4.qb)=0
.ic v(xcol0.xcell5.q)=0 v(xcol0.xcell5.qb)={supply} v(xcol1.xcell5.q)={supply} v(xcol1.xcell5.qb)=0
.ic v(xcol0.xcell6.q)=0 v(xcol0.xcell6.qb)={supply} v(xcol1.xcell6.q)={supply} v(xcol1.xcell6.qb)=0
.ic v(xcol0.xcell7.q)=0 v(xcol0.xcell7.qb)={supply} v(xcol1.xcell7.q)={supply} v(xcol1.xcell7.qb)=0
.ic v(xcol0.xcell8.q)=0 v(xcol0.xcell8.qb)={supply} v(xcol1.xcell8.q)={supply} v(xcol1.xcell8.qb)=0
.ic v(xcol0.xcell9.q)=0 v(xcol0.xcell9.qb)={supply} v(xcol1.xcell9.q)={supply} v(xcol1.xcell9.qb)=0
.ic v(xcol0.xcell10.q)=0 v(xcol0.xcell10.qb)={supply} v(xcol1.xcell10.q)={supply} v(xcol1.xcell10.qb)=0
.ic v(xcol0.xcell11.q)=0 v(xcol0.xcell11.qb)={supply} v(xcol1.xcell11.q)={supply} v(xcol1.xcell11.qb)=0
.ic v(xcol0.xcell12.q)=0 v(xcol0.xcell12.qb)={supply} v(xcol1.xcell12.q)={supply} v(xcol1.xcell12.qb)=0
.ic v(xcol0.xcell13.q)=0 v(xcol0.xcell13.qb)={supply} v(xcol1.xcell13.q)={supply} v(xcol1.xcell13.qb)=0
.ic v(xcol0.xcell14.q)=0 v(xcol0.xcell14.qb)={supply} v(xcol1.xcell14.q)={supply} v(xcol1.xcell14.qb)=0
.ic v(xcol0.xcell15.q)=0 v(xcol0.xcell15.qb)={supply} v(xcol1.xcell15.q)={supply} v(xcol1.xcell15.qb)=0

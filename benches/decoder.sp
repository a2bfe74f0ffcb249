* dingo-bank row decoder, one wordline at a time at every address
.include $ROOT/cells/periphery.spice

vsupply vdd 0 {vdd}

* Each address is read and then written, in ascending order. Address and read enable change
* together at the start of the read cycle, as the sequencer drives them, and each enable is high
* for the first half of its cycle.
.param period = 6n edge = 100p
vaddress0 address0_source 0 pulse(0 {vdd} {2*period} {edge} {edge} {2*period-edge} {4*period})
vaddress1 address1_source 0 pulse(0 {vdd} {4*period} {edge} {edge} {4*period-edge} {8*period})
vaddress2 address2_source 0 pulse(0 {vdd} {8*period} {edge} {edge} {8*period-edge} {16*period})
vaddress3 address3_source 0 pulse(0 {vdd} {16*period} {edge} {edge} {16*period-edge} {32*period})
vread read_source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {2*period})
vwrite write_source 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {2*period})
vprecharge precharge_source 0 0

* control buffers as in the periphery, behind the source impedance of a driving cell
xbuffer_address0 address0_pin address0 vdd 0 periphery_buffer
xbuffer_address1 address1_pin address1 vdd 0 periphery_buffer
xbuffer_address2 address2_pin address2 vdd 0 periphery_buffer
xbuffer_address3 address3_pin address3 vdd 0 periphery_buffer
xbuffer_read read_pin read_enable vdd 0 periphery_buffer
xbuffer_write write_pin write_enable vdd 0 periphery_buffer
xbuffer_precharge precharge_pin precharge_request vdd 0 periphery_buffer
raddress0 address0_source address0_pin 300
raddress1 address1_source address1_pin 300
raddress2 address2_source address2_pin 300
raddress3 address3_source address3_pin 300
rread read_source read_pin 300
rwrite write_source write_pin 300
rprecharge precharge_source precharge_pin 300

xdecoder address0 address1 address2 address3 read_enable write_enable precharge_request
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ precharge_enable vdd 0 row_decoder

* wordline loads of 16 columns
* One read access (1.68/0.15) per column on a read wordline, two write accesses (0.84/0.3) per
* column on a write wordline, and the precharge_n driver of the standby block on precharge_enable.
XRWL0 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XRWL1 0 rwl1 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XRWL2 0 rwl2 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XRWL3 0 rwl3 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XRWL4 0 rwl4 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XRWL5 0 rwl5 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XRWL6 0 rwl6 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XRWL7 0 rwl7 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XRWL8 0 rwl8 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XRWL9 0 rwl9 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XRWL10 0 rwl10 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XRWL11 0 rwl11 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XRWL12 0 rwl12 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XRWL13 0 rwl13 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XRWL14 0 rwl14 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XRWL15 0 rwl15 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XWWL0 0 wwl0 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XWWL1 0 wwl1 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XWWL2 0 wwl2 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XWWL3 0 wwl3 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XWWL4 0 wwl4 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XWWL5 0 wwl5 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XWWL6 0 wwl6 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XWWL7 0 wwl7 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XWWL8 0 wwl8 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XWWL9 0 wwl9 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XWWL10 0 wwl10 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XWWL11 0 wwl11 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XWWL12 0 wwl12 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XWWL13 0 wwl13 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XWWL14 0 wwl14 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XWWL15 0 wwl15 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XPREP vdd precharge_enable vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XPREN 0 precharge_enable 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

.save v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
+ v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7)
+ v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
* KLU without bypass. With bypass a deselected wordline peaked at 708 mV against 0.4 mV.
.option klu
.tran 10p {32*period} 0 50p

.control
run
let supply = @vsupply[dc]
let period = 6n

* Each cycle, the addressed wordline must be near vdd at the end of the high phase, every
* other wordline must stay below vdd/2 throughout the cycle, and all must be low again at its
* end. A failed measure counts as an error.
let errors = 0
let worst_other = 0
let cycle = 0
repeat 32
  let row = floor(cycle / 2)
  let reading = (cycle - 2 * row) eq 0
  let start = cycle * period
  let high_end = start + period / 2 - 0.2n
  let stop = start + period - 0.05n
  let line = 0
  repeat 32
    if line < 16
      set name = rwl$&line
    else
      let index = line - 16
      set name = wwl$&index
    end
    let selected = (line eq row) * reading + (line eq row + 16) * (1 - reading)
    let level = -1
    let peak = -1
    let after = -1
    meas tran level find v($name) at=$&high_end
    meas tran peak max v($name) from=$&start to=$&stop
    meas tran after find v($name) at=$&stop
    if level lt -0.5 or peak lt -0.5 or after lt -0.5
      let errors = errors + 1
    else
      if selected
        if level lt 0.9 * supply
          let errors = errors + 1
        end
      else
        if peak gt supply / 2
          let errors = errors + 1
        end
        if peak gt worst_other
          let worst_other = peak
        end
      end
      if after gt 0.1 * supply
        let errors = errors + 1
      end
    end
    let line = line + 1
  end
  let cycle = cycle + 1
end
let stale_peak_mv = 1000 * worst_other
print stale_peak_mv
print errors
.endc
.end

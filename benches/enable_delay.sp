* dingo-bank access-enable margin of the row decoder at the low-voltage supply
.include $ROOT/cells/periphery.spice

vsupply vdd 0 {vdd_lv}

* The address and one enable leave the control buffers' inputs together at each event, as from a
* sequencer without skew. Events at 2, 6, 10 and 14 ns: every address bit rises with read_enable,
* falls with write_enable, rises with write_enable, and falls with read_enable. Each enable is
* high for 2 ns.
.param edge = 100p
vaddress address_source 0 pwl(0 0 2n 0 {2n+edge} {vdd_lv} 6n {vdd_lv} {6n+edge} 0
+ 10n 0 {10n+edge} {vdd_lv} 14n {vdd_lv} {14n+edge} 0)
vread read_source 0 pwl(0 0 2n 0 {2n+edge} {vdd_lv} 4n {vdd_lv} {4n+edge} 0
+ 14n 0 {14n+edge} {vdd_lv} 16n {vdd_lv} {16n+edge} 0)
vwrite write_source 0 pwl(0 0 6n 0 {6n+edge} {vdd_lv} 8n {vdd_lv} {8n+edge} 0
+ 10n 0 {10n+edge} {vdd_lv} 12n {vdd_lv} {12n+edge} 0)
vprecharge precharge_source 0 0

* control buffers as in the periphery, behind the source impedance of a driving cell
xbuffer_address0 address0_pin address0 vdd 0 periphery_buffer
xbuffer_address1 address1_pin address1 vdd 0 periphery_buffer
xbuffer_address2 address2_pin address2 vdd 0 periphery_buffer
xbuffer_address3 address3_pin address3 vdd 0 periphery_buffer
xbuffer_read read_pin read_enable vdd 0 periphery_buffer
xbuffer_write write_pin write_enable vdd 0 periphery_buffer
xbuffer_precharge precharge_pin precharge_request vdd 0 periphery_buffer
raddress0 address_source address0_pin 300
raddress1 address_source address1_pin 300
raddress2 address_source address2_pin 300
raddress3 address_source address3_pin 300
rread read_source read_pin 300
rwrite write_source write_pin 300
rprecharge precharge_source precharge_pin 300

xdecoder address0 address1 address2 address3 read_enable write_enable precharge_request
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ precharge_enable vdd 0 row_decoder

* wordline loads of 16 columns on rows 0 and 15, the two that the events select
XRWL0 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XRWL15 0 rwl15 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XWWL0 0 wwl0 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XWWL15 0 wwl15 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.3 ps=54.3 nf=1
XPREP vdd precharge_enable vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XPREN 0 precharge_enable 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

.save v(address0) v(address1) v(address2) v(address3) v(read_pin) v(write_pin) v(address0_pin)
+ v(xdecoder.address0_b) v(xdecoder.address1_b) v(xdecoder.address2_b) v(xdecoder.address3_b)
+ v(xdecoder.access)
.option klu
.tran 5p 18n 0 20p

.control
run
let half = @vsupply[dc] / 2
set complement = _b

* At each event the margin is the time from the enable at its buffer input to the access
* enable at mid-supply, less the time from the address at its buffer input to the last
* predecoder input at mid-supply, true or complement.
let margin_min = 1
let access_max = 0
let address_max = 0
let event = 0
repeat 4
  let start = 2n + 4n * event
  let rising = (event eq 0) + (event eq 2)
  let enable_at = -1
  meas tran enable_at when v(xdecoder.access)=$&half rise=1 td=$&start
  let address_at = -1
  let line = 0
  repeat 4
    let true_at = -1
    let complement_at = -1
    if rising
      meas tran true_at when v(address$&line)=$&half rise=1 td=$&start
      meas tran complement_at when v(xdecoder.address$&line$complement)=$&half fall=1 td=$&start
    else
      meas tran true_at when v(address$&line)=$&half fall=1 td=$&start
      meas tran complement_at when v(xdecoder.address$&line$complement)=$&half rise=1 td=$&start
    end
    if true_at gt address_at
      let address_at = true_at
    end
    if complement_at gt address_at
      let address_at = complement_at
    end
    let line = line + 1
  end
  let access_delay = enable_at - start
  let address_delay = address_at - start
  let margin = enable_at - address_at
  if margin lt margin_min
    let margin_min = margin
  end
  if access_delay gt access_max
    let access_max = access_delay
  end
  if address_delay gt address_max
    let address_max = address_delay
  end
  let event = event + 1
end
let enable_margin_ns = margin_min * 1e9
let access_enable_ns = access_max * 1e9
let address_settle_ns = address_max * 1e9
print enable_margin_ns access_enable_ns address_settle_ns
.endc
.end

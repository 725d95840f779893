punlow ac: midband gain and band edges at trim code 01, lower edge and OUT - VREF at every code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/punlow.spice
.include fixture.inc
.include load.inc
.param vdd=1.8 bias_on=1 preset_on=0
.include static_control.inc
vin in_source 0 {vdd/2} ac 1
rin in_source in 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(in) v(vref) v(vdd) v(xdut.xcore.fg)

* operating point: the loop holds FG at VREF whatever the pair does, so OUT is checked
* against VREF, and OUT against FG shows any DC current through the pair
op
let out_minus_vref_mv = 1000*(v(out)-v(vref))
let out_minus_fg_mv = 1000*(v(out)-v(xdut.xcore.fg))
print out_minus_vref_mv out_minus_fg_mv
let supply = v(vdd)
set supply_volts = "$&supply"

* code 01, edges from ac.dat
ac dec 50 0.5 10meg
let gain = v(out)/v(in)
wrdata ac.dat gain

* other trim codes, lower edge 3 dB below the gain at 1 kHz
* code 00 comes last, so that its pair conductance gives the leakage into FG below
set trim0_levels = ( 0 $supply_volts 0 )
set trim1_levels = ( $supply_volts $supply_volts 0 )
set offset_figures = ( out_minus_vref_code10_mv out_minus_vref_code11_mv out_minus_vref_code00_mv )
foreach figure lower_edge_code10_hz lower_edge_code11_hz lower_edge_code00_hz
  alter vtrim0 dc = $trim0_levels[1]
  alter vtrim1 dc = $trim1_levels[1]
  shift trim0_levels
  shift trim1_levels
  op
  let $offset_figures[1] = 1000*(v(out)-v(vref))
  print $offset_figures[1]
  shift offset_figures
  let pair_drop = v(out)-v(xdut.xcore.fg)
  set pair_drop_volts = "$&pair_drop"
  ac dec 50 0.5 10meg
  let gain = v(out)/v(in)
  wrdata {$figure}.dat gain
  let gain_db = db(v(out)/v(in))
  let mid_db = -1000
  meas ac mid_db find gain_db at=1k
  if mid_db < -100
    echo "Error: no gain at 1 kHz for $figure"
    quit 1
  end
  let edge_db = mid_db - 3
  let $figure = -1
  meas ac $figure when gain_db=$&edge_db cross=last from=0.5 to=1k
  if $figure < 0
    echo "Error: no lower edge for $figure"
    quit 1
  end
  print $figure
end

* the net leakage into FG leaves through the pair at the operating point, I = 2 pi C2 f_L (FG - OUT)
* at small signals, with C2 at its nominal 0.42 pF
let fg_leakage_fa = -2*pi*0.42e-12*lower_edge_code00_hz*$pair_drop_volts*1e15
print fg_leakage_fa
.endc
.end

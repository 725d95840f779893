* loop open: FG held at VREF plus an offset, the feedback side swept by the control section;
* OUT and X are held through 1 ohm, because the open amplifier's high-gain nodes otherwise
* need gmin stepping at every point of the sweep
vfg xcore.fg 0 {vdd/2}
voutf outf 0 {vdd/2}
rhold out out_hold 1
vhold out_hold 0 {vdd/2}
rholdx iabn x_hold 1
vholdx x_hold 0 {vdd/4}

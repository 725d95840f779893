* loop open: FG held at VREF plus an offset, the feedback side swept by the control section;
* OUT is held through 1 ohm so the open first stage does not slow every point of the sweep
vfg xcore.fg 0 {vdd/2}
voutf outf 0 {vdd/2}
rhold out out_hold 1
vhold out_hold 0 {vdd/2}

punlow noise: input-referred noise from 100 Hz to 10 kHz, estimated from .noise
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
noise v(out) vin dec 50 100 10k
setplot noise2
let input_noise_uvrms = 1e6*inoise_total
let output_noise_uvrms = 1e6*onoise_total
print input_noise_uvrms output_noise_uvrms
.endc
.end

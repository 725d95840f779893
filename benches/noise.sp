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
ac dec 50 100 10k
let gain = mag(v(out))
set gain_plot = $curplot
noise v(out) vin dec 50 100 10k
setplot noise1

* referred to IN through the ac gain, because ngspice's own input-referred figure did not
* match the ac gain of this circuit (0.015 against 9.9 at 1 kHz)
let density = onoise_spectrum/{$gain_plot}.gain
let points = length(frequency)
let index = 0
let power = 0
let output_power = 0
while index < points - 1
  let step = frequency[index+1] - frequency[index]
  let power = power + step*(density[index]^2 + density[index+1]^2)/2
  let output_power = output_power + step*(onoise_spectrum[index]^2 + onoise_spectrum[index+1]^2)/2
  let index = index + 1
end
let input_noise_uvrms = 1e6*sqrt(power)
let output_noise_uvrms = 1e6*sqrt(output_power)
print input_noise_uvrms output_noise_uvrms
.endc
.end

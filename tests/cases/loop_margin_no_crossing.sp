loop margin measurement where the second loop gain never reaches 0 dB
v1 node 0 dc 0 ac 1
r1 node 0 1k

.control
set num_threads=1
set loop_plots = ( )
set margin_figures = ( phase_margin_deg preset_phase_margin_deg )
set crossover_figures = ( gain_crossover_hz preset_crossover_hz )

* the first loop crosses near 100 kHz, the second stays at or below -6 dB
foreach dc_gain 1000 0.5
  ac dec 50 100 100meg
  let s = j(2*pi*real(frequency))
  let loop = $dc_gain/((1 + s/(2*pi*100))*(1 + s/(2*pi*1e6)))
  set loop_plots = ( $loop_plots $curplot )
end
.endc

.include ../../benches/loop_margin.inc
.end

loop margin measurement on two analytic loop gains with known margins
v1 node 0 dc 0 ac 1
r1 node 0 1k

.control
set num_threads=1
set loop_plots = ( )
set margin_figures = ( phase_margin_deg preset_phase_margin_deg )
set crossover_figures = ( gain_crossover_hz preset_crossover_hz )

* dc gain 1000, poles at 100 Hz and at 1 MHz, then at 200 kHz
foreach second_pole 1e6 2e5
  ac dec 50 100 100meg
  let s = j(2*pi*real(frequency))
  let loop = 1000/((1 + s/(2*pi*100))*(1 + s/(2*pi*$second_pole)))
  set loop_plots = ( $loop_plots $curplot )
end
.endc

.include ../../benches/loop_margin.inc
.end

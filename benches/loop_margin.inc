* phase margin of each loop gain that the deck left behind

* The deck lists its ac plots in loop_plots, each holding the complex vector loop, and
* names their figures in margin_figures and crossover_figures in the same order.
.control
foreach margin_figure $margin_figures
  setplot $loop_plots[1]
  shift loop_plots
  set crossover_figure = $crossover_figures[1]
  shift crossover_figures

  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)

  * a failed meas keeps what the name held, so start from values that no crossing gives
  let crossing_hz = -1
  let crossing_deg = 1e9
  meas ac crossing_hz when loop_db=0 fall=1
  meas ac crossing_deg find loop_deg at=crossing_hz
  if crossing_hz < 0
    echo "Error: the loop gain in $curplot never falls through 0 dB, so $margin_figure has no crossover"
    quit 1
  end
  if crossing_deg > 1e8
    echo "Error: no phase found at the crossover in $curplot"
    quit 1
  end

  let $margin_figure = 180 + crossing_deg
  let $crossover_figure = crossing_hz
  print $margin_figure $crossover_figure
end
.endc

# ---------------------------------------------------------------------------
# curves.gp   datasheet curves from the tables of make records
# ---------------------------------------------------------------------------

# gnuplot -e "records='build/records'" doc/curves.gp writes doc/curve_*.png

if (!exists("records")) records = "build/records"

set terminal pngcairo size 560,360 font "sans,9" noenhanced
set grid lc rgb "#dddddd"
set key top right box opaque
set style line 1 lc rgb "#1f5fa8" lw 1.5
set style line 2 lc rgb "#c0392b" pt 7 ps 0.8
set style line 3 lc rgb "#2e8b57" pt 5 ps 0.8

# ---------------------------------------------------------------------------
# Pulse and samples
# ---------------------------------------------------------------------------

set output "doc/curve_pulse.png"
set title "Amplifier output for 4 fC, typical (schematic; make records)"
set xlabel "time after the hit (ns)"
set ylabel "amplifier output above rest (mV)"
set xrange [-1000:4000]
set yrange [-20:380]
plot records."/pulse_wave.txt" using 1:2 with lines ls 1 title "CSA, shaper and amplifier run", \
     records."/pulse_samples.txt" using 1:2 with points ls 2 title "held S0 to S3, whole channel, phase 3"

# ---------------------------------------------------------------------------
# Time error against phase
# ---------------------------------------------------------------------------

set output "doc/curve_time.png"
set title "Arrival-time error at 4 fC, typical (make records)"
set xlabel "hit after S1 (ns)"
set ylabel "reconstructed minus true time (ns)"
set xrange [0:500]
set autoscale y
set key bottom right
plot records."/time.txt" using 1:2 with lines ls 1 title "model, 64 phases", \
     records."/time_transistors.txt" using 1:2 with points ls 2 title "whole channel, 8 phases"

# ---------------------------------------------------------------------------
# Amplitude linearity
# ---------------------------------------------------------------------------

set output "doc/curve_linearity.png"
set title "Amplitude error against the gain fitted at 4 fC, typical (make records)"
set xlabel "charge (fC)"
set ylabel "amplitude error (%)"
set logscale x
set xrange [0.1:12]
set yrange [-1:1]
plot records."/linearity.txt" using 1:3 with lines ls 1 title "model, phase 3 (a linear model)", \
     records."/linearity_transistors.txt" using 1:2 with points ls 2 title "whole channel, phases 1 and 5"
unset logscale x

# ---------------------------------------------------------------------------
# Noise against phase
# ---------------------------------------------------------------------------

set output "doc/curve_noise.png"
set title "Noise estimate, slow_cold at 85 C (.noise and kT/C; make records)"
set xlabel "hit after S1 (ns)"
set ylabel "reconstructed-amplitude noise (e rms)"
set xrange [0:500]
set yrange [0:300]
set key bottom right
plot records."/noise_phases.txt" using 1:2 with linespoints ls 3 title "estimate, 8 phases", \
     250 with lines lc rgb "#888888" dt 2 title "limit"

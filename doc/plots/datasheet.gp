# ------------------------------------------------------------------------
# datasheet.gp  The datasheet's curves, written by make datasheet
# ------------------------------------------------------------------------
# Reads the tables that tcl/plots.tcl writes into build/plots and writes
# doc/plots/*.png. Each title names the source and the run of its data.

set terminal pngcairo noenhanced size 640,400 font "sans,9"
set grid
set key outside right
data = "build/plots/"

set output "doc/plots/gain_band.png"
set title "Conversion gain over the band, whole extracted IP, LO 10.7 MHz above\n(make check: signoff run signoff/ribmix.toml, gain bench)"
set xlabel "RF (MHz)"
set ylabel "Conversion gain (dB)"
set yrange [9:19]
set arrow 1 from 8,10 to 30,10 nohead dt 2
set arrow 2 from 8,18 to 30,18 nohead dt 2
plot for [i=2:5] data."gain_lo120.dat" using 1:i with linespoints title word("tt ss ss_cold ff", i-1)." 120 mV", \
     for [i=2:5] data."gain_lo400.dat" using 1:i with linespoints dt 3 title word("tt ss ss_cold ff", i-1)." 400 mV"
unset arrow 1
unset arrow 2
set yrange [*:*]

set output "doc/plots/noise.png"
set title "DSB noise figure at 10.7 MHz, .noise estimate over 64 quad-gate states, whole extracted IP\n(make check: signoff run signoff/ribmix.toml, noise bench)"
set xlabel "Corner"
set ylabel "Noise figure (dB)"
set yrange [0:17]
set style fill solid 0.5
set boxwidth 0.6
set arrow 1 from -0.5,16 to 3.5,16 nohead dt 2
set arrow 2 from -0.5,12 to 3.5,12 nohead dt 3
plot data."noise.dat" using 1:3:xtic(2) with boxes notitle, \
     "" using 1:3:(sprintf("%.2f", $3)) with labels offset 0,1 notitle
unset arrow 1
unset arrow 2
set yrange [*:*]
unset boxwidth

set output "doc/plots/trim.png"
set title "Trim transfer: IF offset against signed code, whole extracted IP, no mismatch\n(make check: signoff run signoff/ribmix.toml, dac bench)"
set xlabel "Trim code"
set ylabel "V(IFP) - V(IFN) (mV)"
plot for [i=2:5] data."trim.dat" using 1:i with linespoints title word("tt ss ss_cold ff", i-1)

set output "doc/plots/iip3_lo.png"
set title "IIP3 against LO level, whole extracted IP\n(make iip3-lo: signoff sim signoff/ribmix.toml iip3)"
set xlabel "LO (mV peak differential)"
set ylabel "IIP3 (mV peak differential a tone)"
set yrange [0:*]
set arrow 1 from 120,150 to 400,150 nohead dt 2
set arrow 2 from 120,300 to 400,300 nohead dt 3
plot data."iip3_lo_tt.dat" using 1:2 with linespoints title "tt", \
     data."iip3_lo_ss.dat" using 1:2 with linespoints title "ss"
unset arrow 1
unset arrow 2
set yrange [*:*]

set output "doc/plots/compression.png"
set title "Conversion gain against RF level at ss\\_cold, whole extracted IP\n(make compression: signoff sim signoff/ribmix.toml mixer)"
set xlabel "RF (mV peak differential)"
set ylabel "Conversion gain (dB)"
set logscale x
plot data."compression.dat" using 1:2 with linespoints notitle
unset logscale x

set output "doc/plots/model_gain.png"
set title "Conversion gain, RF 2 to 60 MHz: model, parameters fitted at tt\n(make datasheet: tcl/model_records.tcl on the model bench's tt fit)"
set xlabel "RF (MHz), LO 10.7 MHz above at 120 mV peak"
set ylabel "Conversion gain (dB)"
plot data."model_gain_tt.dat" using 1:2 with linespoints notitle

set output "doc/plots/model_iip3.png"
set title "IIP3 against tone level: model, parameters fitted at tt\n(make datasheet: tcl/model_records.tcl on the model bench's tt fit)"
set xlabel "Each tone (mV peak differential), 18.9 and 19.1 MHz"
set ylabel "IIP3 (mV peak)"
set logscale x
plot data."model_iip3_tt.dat" using 1:2 with linespoints notitle
unset logscale x

set output "doc/plots/model_spectrum.png"
set title "IF output spectrum, RF 19 MHz at 10 mV, LO 29.7 MHz at 120 mV: model fitted at tt\n(make datasheet: tcl/model_records.tcl on the model bench's tt fit)"
set xlabel "Frequency (MHz)"
set ylabel "Level (dB relative to the IF)"
set yrange [-120:10]
plot data."model_spectrum_tt.dat" using 1:2 with lines notitle

# RIBMIX

RIBMIX is a double-balanced Gilbert-cell downconversion mixer IP for the HF front end of a superheterodyne receiver. It converts 8 to 30 MHz RF to a 10.7 MHz IF with a high-side LO of 18.7 to 40.7 MHz, and drives a DC-coupled IF amplifier whose input is 1 kohm differential with 2 pF on each side. It is built on the sg13_hv MOS devices, rppd resistors and cap_cmim capacitors of IHP SG13G2, for a supply of 3.0 to 3.6 V and -20 to 85 C. A 6-bit sign-magnitude trim DAC, set by pins, cancels the IF output offset. The project is signed off by the `signoff` command, and only its verdict SIGNOFF PASS is signed off.

```
            +------------------------- gilbert_core ---------------------------+
 RFP/RFN -->| rf_transconductor --> switching_quad --> load (rppd || cap_cmim) |--> if_buffer --> IFP/IFN
            |        ^                    ^              ^                     |
            |        |                    |          trim_dac <-- TRIM0..5     |
            +--------|--------------------|------------------------------------+
 LOP/LON ----------------------------> lo_buffer
 IREF ----> bias --> VBN, VBC, VCM, VBU to every block
```

The trim is ratiometric. The DAC's unit current is mirrored from the same IREF tree as the RF tail and flows in the same rppd loads, so a code found at 27 C keeps its correction over temperature and supply. The RF input common mode comes from an open-loop replica on the VSS side, while the load nodes and the LO high level (VDD - 0.7 V) hang from VDD, so the quad keeps its headroom as VDD moves.

## 1 Results

The figures below are from the schematic, with every block as transistors and estimated wire loads, and no mismatch unless stated. Each was printed by the command in the last column, run from the project's root. No layout is drawn yet, so no figure is from an extracted netlist.

| Figure | Limit | tt | ss | ss_cold | ff | Run |
|---|---|---|---|---|---|---|
| Conversion gain, 19 MHz RF, 120 mV LO (dB) | 10 to 18 | 14.30 | 11.99 | 15.21 | 16.23 | `signoff sim signoff/ribmix.toml mixer --corner CORNER` |
| Supply current (mA) | at most 9 at tt | 6.06 | 5.97 | 5.84 | 6.18 | same run |
| Smallest pair drain-source voltage (V) | | 0.94 | 0.75 | 0.51 | 1.13 | same run |
| Smallest quad drain-source voltage (V) | | 0.56 | 0.63 | 0.57 | 0.48 | same run |
| IF output common mode (V) | 0.6 to 1.7 | 1.21 | 0.97 | 0.83 | 1.45 | same run |
| Input IIP3, peak differential per tone (mV) | at least 150 | 538 | 616 | 507 | 478 | `signoff sim signoff/ribmix.toml iip3 --corner CORNER` |
| DSB noise figure, .noise estimate over 32 LO phases (dB) | at most 16 | 6.40 | 7.65 | 5.57 | 5.30 | `signoff sim signoff/ribmix.toml noise --corner CORNER` |
| Trim LSB at the IF output (mV) | at most 2 | 1.53 | 1.32 | 1.65 | 1.75 | `signoff sim signoff/ribmix.toml dac --corner CORNER` |
| Worst bit weight error (LSB) | at most 0.5 | 0.010 | 0.011 | 0.013 | 0.010 | same run |
| LO edge at the quad gates, 40.7 MHz, 120 mV LO (ns) | at most 2.5 | 1.99 | 2.37 | 1.87 | 1.84 (a) | `signoff sim signoff/ribmix.toml gain --corner CORNER` |
| LO swing at the quad gates, 40.7 MHz, 120 mV LO (V pp) | at least 1.0 | 1.16 | 1.05 | 1.26 | 1.27 (a) | same run |
| Conversion gain, 8 to 30 MHz, 120 and 400 mV LO (dB) | 10 to 18 | 14.26 to 14.37 | 11.94 to 12.10 | 15.18 to 15.27 | 16.19 to 16.29 | same run |
| IF offset before trim, 8 samples at 27 C (mV) | printed | 0.12 to 11.2 | 0.02 to 8.4 | | 0.09 to 14.0 | `signoff sim signoff/ribmix.toml trim --corner CORNER` |
| IF offset after trim, worst of 8 samples (mV) | at most 3 | 0.63 | 0.58 | | 0.86 | same run |
| Offset from -20 to 85 C with the 27 C code held, worst of 8 (mV) | at most 8 | 0.94 | 0.61 | | 1.02 | same run |

Figures marked (a) are from the `make check` run of .ci/run on a clean clone, which ran every row at every corner in 705 s on 8 cores and ended SIGNOFF OPEN with only the model row open. Blank cells were not run one at a time. The trim rows run at tt, ss and ff only, because the trim is made at 27 C. `make check` runs every row at every corner, and its table is in build/signoff/ribmix/spec/table.md. The noise figure is an estimate, because ngspice has no periodic noise analysis. The LO is frozen at 32 DC phases, and the output noise of each phase is averaged.

## 2 Use

Two commands cover the work:

```
make sim CORNER=tt TEMP=27     # every bench at one corner (VDD= and TEMP= override the corner)
make check                     # the Tcl tests, then signoff run on each configuration in signoff/
```

`make mc SEED=1` runs eight fixed-seed mismatch samples of the mixer bench, and `make trim SEED=4` runs the production trim at 27 C at the tt, ss and ff corners. `make test` runs the Tcl tests alone. They end with a line 'N passed, N failed'.

The project needs ngspice 45, Tcl 8.6, the IHP SG13G2 kit under PDK_ROOT, and the sign-off command `signoff`. `signoff run` holds every bench to the specification and ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the list of figures not yet met and parts not yet built.

## 3 Files

The project is laid out as follows.

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the parents gilbert_core and ribmix with estimated wire loads |
| bench/ | ngspice decks of the benches, their shared fixture, and the trim command bench |
| tcl/ | raw-file reader, measurements, trim search and the benches' post-processing |
| tests/ | Tcl tests, with their inputs in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design failure notes |

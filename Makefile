# ------------------------------------------------------------------------
# Makefile  RIBMIX simulation, layout, trim and sign-off targets
# ------------------------------------------------------------------------

CORNER     ?= tt
SEED       ?= 1
CONFIG     := signoff/ribmix.toml
CONFIG_IQ  := signoff/ribmix_iq.toml
CROSSINGS  := corners/crossings.toml
CROSSING_CORNERS := ss_cold_3v6,ff_hot_3v0,ss_hot_res_wcs,ff_cold_res_bcs
BENCHES    := mixer gain iip3 noise dac trim model
BENCHES_IQ := quadrature iip3_iq noise_iq dac_iq divider
PYTHON_EXE ?= /opt/eda/bin/python3
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BLOCKS     := gilbert_core lo_buffer if_buffer bias lo_divider lo_driver
TOPS       := ribmix ribmix_iq
GDS        := $(foreach cell,$(BLOCKS) $(TOPS),build/gds/$(cell).gds)
MERGED     := $(foreach cell,$(BLOCKS) $(TOPS),build/extracted/$(cell)_merged.spice)
TOP_GDS    := $(foreach cell,$(TOPS),build/gds/$(cell).gds)
TOP_LEF    := $(foreach cell,$(TOPS),build/lef/$(cell).lef)
MODEL_OSDI := build/model/ribmix.osdi

comma := ,

# Conditions that override the corner
AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: sim post iq mc trim iq-mc crossings compression iip3-lo contribution layout rules png model datasheet test check clean

# ------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------

# Every bench on the schematic, then on the extracted core
sim: $(MODEL_OSDI)
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) $(AT) --schematic

post: layout $(MODEL_OSDI)
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) $(AT)

# The pair's nominal benches at one corner on the extracted macro
iq: layout
	signoff sim $(CONFIG_IQ) $(BENCHES_IQ) --corner $(CORNER) $(AT) --samples 0

mc: layout
	signoff sim $(CONFIG) mixer --corner $(CORNER) --samples 8 --seed $(SEED)

trim: layout
	signoff sim $(CONFIG) trim --seed $(SEED)

# The pair's image rejection over 32 mismatch samples at tt and ff, the
# phase error's RMS and the samples below 40 and 30 dB. A sample that
# misses the row still leaves its figure, so the verdict does not stop it.
IQ_SAMPLES := 32

iq-mc: layout
	-signoff sim $(CONFIG_IQ) quadrature --corner tt,ff --samples $(IQ_SAMPLES) --at rf_mhz=19 --at lo_amp=0.12 --out build/records/quadrature_mc
	tclsh tcl/records.tcl quadrature build/records/quadrature_mc build/records/quadrature_mc.csv

# Shortest bench of each block at the crossings of the ranges, then the
# LO edge's cost in gain and noise where the edge is slowest, then the
# pair's image rejection at 19 MHz and its divider's start-up
crossings: layout
	@for corner in $(subst $(comma), ,$(CROSSING_CORNERS)); do \
	    signoff sim $(CROSSINGS) mixer dac --corner $$corner || exit 1; \
	done
	signoff sim $(CROSSINGS) gain --corner ff_hot_3v0
	signoff sim $(CROSSINGS) noise --corner ff_hot_3v0 --at lo_amp=0.12,0.4
	signoff sim corners/crossings_iq.toml quadrature --corner $(CROSSING_CORNERS) --samples 0 --at rf_mhz=19 --at lo_amp=0.12 --out build/signoff/crossings_iq.quadrature
	signoff sim corners/crossings_iq.toml divider --corner $(CROSSING_CORNERS) --out build/signoff/crossings_iq.divider

# Records on transistors, too long for CI. A run that misses a row still
# leaves its figure, so signoff sim's verdict does not stop the record;
# records.tcl writes down every run, failed ones included.
COMPRESSION_LEVELS := 0.01,0.05,0.1,0.15,0.2,0.25,0.3,0.4
LO_LEVELS          := 0.12,0.2,0.3,0.4

compression: layout
	-signoff sim $(CONFIG) mixer --corner ss_cold --samples 0 --at rf_amp=$(COMPRESSION_LEVELS) --out build/records/compression
	tclsh tcl/records.tcl compression build/records/compression build/records/compression.csv

iip3-lo: layout
	-signoff sim $(CONFIG) iip3 --corner tt,ss --samples 0 --at lo_amp=$(LO_LEVELS) --out build/records/iip3_lo
	tclsh tcl/records.tcl iip3_lo build/records/iip3_lo build/records/iip3_lo.csv

# I/Q phase error of each group of the LO path on its own, from the
# schematics. tcl/contribution.tcl writes a netlist a group, with mm_ok=0
# on every other device, and reads the runs into a table.
CONTRIBUTION      := build/contribution
CONTRIBUTION_JOBS ?= 3

contribution:
	tclsh tcl/contribution.tcl decks $(CONTRIBUTION)
	SPICE_USERINIT_DIR=$(abspath $(CONTRIBUTION)) xargs -a $(CONTRIBUTION)/runs -P $(CONTRIBUTION_JOBS) -I {} \
	    sh -c 'cd {} && ngspice -b deck.sp > run.log 2>&1 || touch failed'
	tclsh tcl/contribution.tcl table $(CONTRIBUTION)

# ------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------
# Each drawn block is drawn in its own Magic session and folder, and each
# top cell (ribmix, ribmix_iq) draws its blocks again in one session, so
# that its GDS and LEF hold the whole macro.

layout: $(GDS) $(MERGED) $(TOP_LEF)

# Magic exits 0 when its script fails, so its log is read for the error,
# and the old GDS is removed first so that it never stands in for a new one
build/gds/%.gds: layout/*.tcl layout/extblock.py
	rm -rf build/mag/$* $@ && mkdir -p build/mag/$* build/gds build/lef
	cd build/mag/$* && CELL=$* $(MAGIC) ../../../layout/write_gds.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	! grep -B5 '^Error' build/mag/$*/magic.log
	$(PYTHON_EXE) layout/extblock.py $@

build/lef/%.lef: build/gds/%.gds
	test -s $@

.SECONDARY: $(GDS)

# Magic's netlist, then its fingers joined; signoff extract exits 0 on a
# failed match, so its output is read for FAIL
build/extracted/%_merged.spice: build/gds/%.gds layout/merge_fingers.tcl layout/extract.toml spice/*.spice
	mkdir -p build/extracted
	signoff extract layout/extract.toml $* > build/extracted/$*_extract.log 2>&1; \
	    status=$$?; cat build/extracted/$*_extract.log; \
	    test $$status -eq 0 && ! grep -q FAIL build/extracted/$*_extract.log
	tclsh layout/merge_fingers.tcl build/extracted/$*.spice $@

rules: $(TOP_GDS)
	for gds in $(TOP_GDS); do $(PYTHON_EXE) layout/rules.py $$gds || exit 1; done

png: $(TOP_GDS)
	$(PYTHON_EXE) layout/render.py build/gds/ribmix.gds doc/plots/layout.png
	$(PYTHON_EXE) layout/render.py build/gds/ribmix_iq.gds doc/plots/layout_iq.png

# ------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------

MODEL_IQ_OSDI := build/model/ribmix_iq.osdi

model: $(MODEL_OSDI) $(MODEL_IQ_OSDI)

build/model/%.osdi: model/%.va model/ribmix_functions.vams
	mkdir -p build/model
	openvaf $< -o $@

# ------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------
# The curves come from the last sign-off run of signoff/ribmix.toml and
# from the records; each is made here only when it is missing.
SIGNOFF_RUN := build/signoff/ribmix
RECORDS     := build/records

datasheet: $(SIGNOFF_RUN)/report.json $(RECORDS)/compression.csv $(RECORDS)/iip3_lo.csv $(RECORDS)/model_gain_tt.csv png
	tclsh tcl/plots.tcl $(SIGNOFF_RUN) $(RECORDS) build/plots
	gnuplot doc/plots/datasheet.gp

$(SIGNOFF_RUN)/report.json: | layout model
	signoff run $(CONFIG)

$(RECORDS)/compression.csv:
	$(MAKE) compression

$(RECORDS)/iip3_lo.csv:
	$(MAKE) iip3-lo

$(RECORDS)/model_gain_tt.csv: $(SIGNOFF_RUN)/report.json $(MODEL_OSDI)
	tclsh tcl/model_records.tcl $(SIGNOFF_RUN)/spec/model/tt $(RECORDS)

# ------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------

test: $(MODEL_OSDI) $(MODEL_IQ_OSDI)
	tclsh tests/run.tcl

# Every configuration in signoff/, whole, after the Tcl tests and the own
# rule script. The two variants' configurations run side by side, and the
# drawn blocks' configurations one after another on two more cores. The
# pair's configuration, the longer, takes 8 cores and the single mixer's
# 4, so the cores stay busy until the pair's ends. Each log but the single
# mixer's is printed whole once every lane ends, and then the phase
# error's RMS and the worst image rejection of the pair's mismatch samples
# at each corner.
LANE := $(filter-out $(CONFIG) $(CONFIG_IQ),$(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

check: test rules model
	@mkdir -p build/check; rm -f build/check/*; \
	( for config in $(LANE); do \
	    name=$$(basename $$config .toml); start=$$(date +%s); \
	    signoff run $$config -j 2 > build/check/$$name.log 2>&1 || touch build/check/$$name.failed; \
	    echo "$$config took $$(( $$(date +%s) - start )) s" >> build/check/$$name.log; \
	  done ) & lane=$$!; \
	( start=$$(date +%s); \
	  signoff run $(CONFIG_IQ) -j 8 > build/check/ribmix_iq.log 2>&1 || touch build/check/ribmix_iq.failed; \
	  echo "$(CONFIG_IQ) took $$(( $$(date +%s) - start )) s" >> build/check/ribmix_iq.log ) & pair=$$!; \
	status=0; start=$$(date +%s); \
	signoff run $(CONFIG) -j 4 || status=1; \
	echo "$(CONFIG) took $$(( $$(date +%s) - start )) s"; \
	wait $$pair; wait $$lane; \
	for config in $(CONFIG_IQ) $(LANE); do \
	    name=$$(basename $$config .toml); \
	    cat build/check/$$name.log; \
	    test ! -e build/check/$$name.failed || status=1; \
	done; \
	echo "RIBMIX-IQ image_rejection_mismatch samples:"; \
	tclsh tcl/records.tcl quadrature build/signoff/$$(basename $(CONFIG_IQ) .toml) build/check/quadrature_mismatch.csv || status=1; \
	exit $$status

clean:
	rm -rf build

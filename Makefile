# ------------------------------------------------------------------------
# Makefile  RIBMIX simulation, trim and sign-off targets
# ------------------------------------------------------------------------

CORNER  ?= tt
SEED    ?= 1
CONFIG  := signoff/ribmix.toml
BENCHES := mixer gain iip3 noise dac trim

# Conditions that override the corner
AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: sim mc trim test check clean

sim:
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) $(AT)

mc:
	signoff sim $(CONFIG) mixer --corner $(CORNER) --samples 8 --seed $(SEED)

trim:
	signoff sim $(CONFIG) trim --seed $(SEED)

test:
	tclsh tests/run.tcl

# Every configuration in signoff/, whole, after the Tcl tests
check: test
	@status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	    start=$$(date +%s); \
	    signoff run $$config || status=1; \
	    echo "$$config took $$(( $$(date +%s) - start )) s"; \
	done; \
	exit $$status

clean:
	rm -rf build

PYTHON ?= python3
CONFIG := signoff/vilnestbuffer.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
F ?= 1 2 5 7
AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(T),--at temp=$(T))
VVP := build/rtl/sar_cosim.vvp
RTL := rtl/sar_cosim.sv rtl/sar_logic.sv
CROSSINGS := ss_cold_1v32 ff_hot_1v08 ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES := loopgain psrr step bias offset calibration
YIELD_CORNERS := ss_cold ff_hot
JOBS ?= 4

.PHONY: all rtl gmid size sim cal test pytest signoff plot layout extract rules crossings yield

all: rtl gmid size layout

rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

size:
	$(PYTHON) tools/ngcc.py $(F)

sim:
	signoff sim $(CONFIG) openloop loopgain psrr step --corner $(CORNER) $(AT)

cal: rtl
	signoff sim $(CONFIG) calibration --corner $(CORNER) $(AT)

layout:
	$(PYTHON) layout/ngcc_amp.py build/layout/ngcc_amp.gds

extract: layout
	signoff extract signoff/ngcc_amp.toml ngcc_amp

rules: layout
	$(PYTHON) layout/rules.py build/layout/ngcc_amp.gds

pytest:
	$(PYTHON) -m pytest -q

signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

test: all rules pytest signoff

crossings: rtl
	rm -rf build/crossings
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    case $$bench in offset) samples="--samples 3";; calibration) samples="--samples 0";; *) samples="";; esac; \
	    run=build/crossings/$$corner.$$bench; mkdir -p $$run; rm -rf build/signoff/crossings.sim.$$bench; \
	    signoff sim benches/crossings.toml $$bench --corner $$corner $$samples -j $(JOBS) > $$run/run.log 2>&1; \
	    cp build/signoff/crossings.sim.$$bench/spec/table.md $$run/ 2>/dev/null; \
	  done; \
	done; true
	$(PYTHON) tools/runs.py crossings build/crossings/* --command "make crossings" > build/crossings.md
	mv build/crossings.md doc/crossings.md

yield:
	rm -rf build/yield; mkdir -p build/yield
	for corner in $(YIELD_CORNERS); do \
	  signoff sim $(CONFIG) offset --corner $$corner --samples 300 -j $(JOBS) > build/yield/$$corner.log 2>&1; \
	  cp -r build/signoff/vilnestbuffer.sim.offset/spec/offset/. build/yield/; \
	done; true
	$(PYTHON) tools/runs.py yield build/yield $(YIELD_CORNERS) --command "make yield" > build/yield.md
	mv build/yield.md doc/yield.md

plot:
	$(PYTHON) tools/plot_calibration.py build/signoff/vilnestbuffer.sim.calibration/spec/calibration/tt_sample_1/calibration.txt doc/calibration_tt.png --title "make cal CORNER=tt, mismatch sample 1, extracted core"

PYTHON ?= python3
CONFIG := signoff/vilnestbuffer.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
F ?= 1 2 5 7
AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(T),--at temp=$(T))
VVP := build/rtl/sar_cosim.vvp
GDS := build/layout/ngcc_amp.gds
RTL := rtl/sar_cosim.sv rtl/sar_logic.sv
CROSSINGS := ss_cold_1v32 ff_hot_1v08 ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES := loopgain psrr step bias powerdown dacref offset calibration
YIELD_CORNERS := ss_cold ff_hot
JOBS ?= 4
SHEET_RUN ?= build/signoff/vilnestbuffer/spec
SHEET_COMMAND ?= signoff run $(CONFIG)
NOISE_RUN := build/signoff/vilnestbuffer.sim.noise/spec
REGULATION_RUN := build/signoff/vilnestbuffer.sim.regulation
REGULATION_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

.PHONY: all rtl gmid size sim cal model test pytest signoff plot layout extract rules crossings yield logic flow
.PHONY: corners noise plots characteristics regulation

all: rtl gmid size layout

rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

size:
	$(PYTHON) tools/ngcc.py $(F)

sim: $(GDS)
	signoff sim $(CONFIG) openloop loopgain psrr step --corner $(CORNER) $(AT)

cal: rtl $(GDS)
	signoff sim $(CONFIG) calibration --corner $(CORNER) $(AT)

model: $(GDS)
	signoff sim $(CONFIG) model --corner $(CORNER)
	if [ "$(CORNER)" = tt ]; then \
	  mkdir -p model/tt; \
	  cp build/signoff/vilnestbuffer.sim.model/spec/model/tt/vilnestbuffer_params.svh model/tt/; \
	fi

logic:
	signoff sim $(CONFIG) logic

# the bench targets build the drawn core when it is missing or older than its sources, and
# make layout always redraws it, as the planted layout faults need
$(GDS): spice/ngcc_amp.spice layout/ngcc_amp.py layout/pcell.py
	$(PYTHON) layout/ngcc_amp.py $@

layout:
	$(PYTHON) layout/ngcc_amp.py $(GDS)

extract: layout
	signoff extract signoff/ngcc_amp.toml ngcc_amp

rules: layout
	$(PYTHON) layout/rules.py build/layout/ngcc_amp.gds

pytest:
	$(PYTHON) -m pytest -q

flow:
	$(PYTHON) tools/flow.py

signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

test: all rules pytest signoff

crossings: rtl $(GDS)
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

yield: $(GDS)
	rm -rf build/yield; mkdir -p build/yield
	for corner in $(YIELD_CORNERS); do \
	  signoff sim $(CONFIG) offset --corner $$corner --samples 300 -j $(JOBS) \
	    --out build/yield/$$corner.run > build/yield/$$corner.log 2>&1 & \
	done; wait; true
	for corner in $(YIELD_CORNERS); do cp -r build/yield/$$corner.run/spec/offset/. build/yield/; done
	$(PYTHON) tools/runs.py yield build/yield $(YIELD_CORNERS) --command "make yield" > build/yield.md
	mv build/yield.md doc/yield.md

plot:
	$(PYTHON) tools/plot_calibration.py build/signoff/vilnestbuffer.sim.calibration/spec/calibration/tt_sample_1/calibration.txt doc/calibration_tt.png --title "make cal CORNER=tt, mismatch sample 1, extracted core"

corners: $(GDS)
	signoff sim $(CONFIG) openloop loopgain psrr step --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j $(JOBS)

noise: $(GDS)
	signoff sim $(CONFIG) noise --corner tt -j 1

# The commit is taken before the run and marked dirty when the circuits, benches, layout or
# configuration differ from it, which the datasheet's generator refuses.
regulation: $(GDS)
	commit=$$(git rev-parse --short=7 HEAD); \
	if [ -n "$$(git status --porcelain -- spice benches layout signoff Makefile)" ]; then commit=$$commit-dirty; fi; \
	signoff sim $(CONFIG) regulation --corner $(REGULATION_CORNERS) -j 2 --out $(REGULATION_RUN) && \
	echo $$commit > $(REGULATION_RUN)/commit
	$(PYTHON) tools/regulation.py $(REGULATION_RUN) doc/datasheet.md --corners $(REGULATION_CORNERS) \
	  --command "make regulation"

plots:
	$(PYTHON) tools/plot_calibration.py $(SHEET_RUN)/calibration/tt_sample_1/calibration.txt doc/calibration_tt.png --title "$(SHEET_COMMAND), calibration at tt, mismatch sample 1, extracted core"
	$(PYTHON) tools/plot_loopgain.py $(SHEET_RUN) doc/loopgain.png --command "$(SHEET_COMMAND)"
	$(PYTHON) tools/plot_psrr.py $(SHEET_RUN) doc/psrr.png --command "$(SHEET_COMMAND)"
	$(PYTHON) tools/plot_step.py $(SHEET_RUN) doc/step.png --command "$(SHEET_COMMAND)"
	$(PYTHON) tools/plot_step.py $(SHEET_RUN) doc/step_22p.png --load 22p --command "$(SHEET_COMMAND)"
	$(PYTHON) tools/plot_offset.py build/yield doc/offset.png --corners $(YIELD_CORNERS) --command "make yield"
	$(PYTHON) tools/plot_noise.py $(NOISE_RUN) doc/noise_tt.png --command "make noise"

characteristics:
	$(PYTHON) tools/characteristics.py $(SHEET_RUN) doc/datasheet.md --config $(CONFIG) --command "$(SHEET_COMMAND)" --by "make characteristics"

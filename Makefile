PYTHON ?= python3
CONFIG := signoff/vilnestbuffer.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
F ?= 1 2 5 7
AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(T),--at temp=$(T))
VVP := build/rtl/sar_cosim.vvp
RTL := rtl/sar_cosim.sv rtl/sar_logic.sv

.PHONY: all rtl gmid size sim cal test pytest signoff plot layout extract rules

all: rtl gmid size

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

test: all pytest signoff

plot:
	$(PYTHON) tools/plot_calibration.py build/signoff/vilnestbuffer.sim.calibration/spec/calibration/tt_sample_1/calibration.txt doc/calibration_tt.png --title "make cal CORNER=tt, mismatch sample 1, schematic"

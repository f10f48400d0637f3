MODEL_OSDI := build/osdi/vco.osdi build/osdi/pump.osdi build/osdi/ring_divider.osdi

BUILD_TARGETS += osdi

.PHONY: osdi model model-target model-kvp model-lock model-cal model-small

# VERILOG-A
osdi: $(MODEL_OSDI)

build/osdi/%.osdi: model/va/%.va
	mkdir -p $(@D)
	openvaf $< -o $@

# MODEL BENCH
# The bench runs at tt by hand; signoff runs it at every corner as the command bench `model`.
model: osdi cosim build/rtl/cal_stream.vvp
	$(PYTHON) benches/model.py

model-target: osdi cosim build/rtl/cal_stream.vvp
	$(PYTHON) benches/model.py --target

model-kvp: osdi cosim build/rtl/cal_stream.vvp
	SIGNOFF_DIR=build/model/kvp065 $(PYTHON) benches/model.py --kvp-scale 0.65
	SIGNOFF_DIR=build/model/kvp150 $(PYTHON) benches/model.py --kvp-scale 1.5

# NOMINAL MODEL
model-lock: osdi cosim
	$(PYTHON) model/loop.py lock

model-cal: osdi cosim build/rtl/cal_stream.vvp
	$(PYTHON) model/loop.py cal

model-small: osdi cosim
	$(PYTHON) model/loop.py small

MODEL_OSDI := build/osdi/vco.osdi build/osdi/pump.osdi build/osdi/ring_divider.osdi

BUILD_TARGETS += osdi

.PHONY: osdi model-lock model-cal

# VERILOG-A
osdi: $(MODEL_OSDI)

build/osdi/%.osdi: model/va/%.va
	mkdir -p $(@D)
	openvaf $< -o $@

# LOOP MODEL
model-lock: osdi cosim
	$(PYTHON) model/loop.py lock

model-cal: osdi cosim build/rtl/cal_stream.vvp
	$(PYTHON) model/loop.py all

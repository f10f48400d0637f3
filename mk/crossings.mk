# FF HOT
# Block benches once with the fast models at low supply and 125 C, outside CI. The figures are recorded in
# doc/ff_hot.rst by doc/tables/figures.py.
FF_HOT_BENCHES ?= bias vcm_pulse pump_seeds pump_match pfd bbpd prescaler divider tdc tdc_capture buffer

.PHONY: ff-hot
ff-hot: build
	signoff sim signoff/pll.toml $(FF_HOT_BENCHES) --corner ff --at vdd=0.665 --at temp=125 -j $(or $(JOBS),4) \
		--out build/ff_hot > build/ff_hot.log 2>&1 || (tail -20 build/ff_hot.log; exit 1)
	$(PYTHON) doc/tables/figures.py build/ff_hot --title "Block benches at ff hot" \
		--run "make ff-hot (ff models, 0.665 V, 125 C, rscale and cscale 0.85)" > doc/ff_hot.rst

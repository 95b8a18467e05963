# datasheet runs and plots, kept out of CI and out of `make test`
# both targets take their run folder as PLOT_RUNS, and MODEL_CALIBRATIONS names the model's calibrations.csv
PLOT_RUNS ?= build/plots
PLOT_VENV ?= build/plot-venv
MODEL_CALIBRATIONS ?= tests/cases/model_calibrations.csv
CORNERS = tt ss_cold ff_hot

$(PLOT_VENV)/bin/python:
	$(PYTHON) -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install -q matplotlib==3.11.2

# the trace comes from the top bench and the gain curves from the calibrated bench, as CI runs them
# the tracking ramp falls, which is the deck's own direction at tt
plot-runs: build/layout/bias_core.gds build/rtl/cal_search_cosim.vvp
	signoff sim signoff/skycalbias.toml top --corner tt --out $(PLOT_RUNS)/trace
	for corner in $(CORNERS); do \
	  signoff sim signoff/skycalbias.toml calibrated --corner $$corner --out $(PLOT_RUNS)/gain_$$corner || exit 1; \
	done
	signoff sim signoff/skycalbias.toml bank_match --corner tt --samples 30 -j 2 --out $(PLOT_RUNS)/bank_match
	for corner in $(CORNERS); do \
	  signoff sim doc/plots.toml drift --corner $$corner --out $(PLOT_RUNS)/drift_$$corner || exit 1; \
	done
	signoff sim signoff/skycalbias.toml track_model --corner tt --out $(PLOT_RUNS)/track_model
	signoff sim signoff/skycalbias.toml track_ramp --corner tt --at slope=-2 --out $(PLOT_RUNS)/track_ramp

plots: $(PLOT_VENV)/bin/python
	$(PLOT_VENV)/bin/python doc/plots.py trace $(PLOT_RUNS)/trace doc/trace.png
	$(PLOT_VENV)/bin/python doc/plots.py gain $(addprefix $(PLOT_RUNS)/gain_,$(CORNERS)) doc/gain.png
	$(PLOT_VENV)/bin/python doc/plots.py spread $(PLOT_RUNS)/bank_match doc/spread.png
	$(PLOT_VENV)/bin/python doc/plots.py drift $(addprefix $(PLOT_RUNS)/drift_,$(CORNERS)) doc/drift.png
	$(PLOT_VENV)/bin/python doc/plots.py errors $(MODEL_CALIBRATIONS) doc/model_errors.png
	$(PLOT_VENV)/bin/python doc/plots.py tracking-temperature $(PLOT_RUNS)/track_model doc/tracking_temperature.png
	$(PLOT_VENV)/bin/python doc/plots.py tracking-ramp $(PLOT_RUNS)/track_ramp doc/tracking_ramp.png

.PHONY: plot-runs plots

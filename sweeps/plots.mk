PLOT_PYTHON := build/plot-python/bin/python

.PHONY: plots

plots: layout build/plot-python/installed
	@mkdir -p build/plots
	signoff sim sweeps/datasheet.toml curves --corner tt --samples 0 > build/plots/curves.log 2>&1 || { tail -20 build/plots/curves.log; exit 1; }
	@grep -E "^curves tt: .*range_room_db=" build/plots/curves.log || { echo "no figures printed by the curves bench" >&2; exit 1; }
	$(PLOT_PYTHON) sweeps/datasheet_plots.py

# the stamp follows a finished install, so that a broken download is retried
build/plot-python/installed:
	rm -rf build/plot-python
	python3 -m venv build/plot-python
	$(PLOT_PYTHON) -m pip install --quiet matplotlib
	touch $@

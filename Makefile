PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SETUP := build/requirements.stamp

.PHONY: setup test pytest signoff lane lane-quiet eye model logic slicer-offset slicer-path write-driver input-dc channel \
	figures bathtub training-plot layout pex layout-plot strongarm-decision synth-sta crossed clean

# PYTHON PACKAGES
setup: $(SETUP)

$(SETUP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-input -r requirements.txt
	mkdir -p build && touch $@

test: pytest signoff

pytest: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP) pex
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

lane: $(SETUP) pex
	signoff sim signoff/chrono_slice.toml lane --corner ss,tt,ff

lane-quiet: $(SETUP) pex
	signoff sim signoff/chrono_slice.toml lane_quiet --corner tt

model: $(SETUP) pex
	signoff sim signoff/chrono_slice.toml model --corner ss,tt,ff

logic: $(SETUP) pex
	signoff sim signoff/chrono_slice.toml logic --corner tt

slicer-offset: $(SETUP) pex
	signoff sim signoff/chrono_slice.toml slicer_offset --corner tt

synth-sta:
	$(PYTHON) flow/synth_sta.py --folder build/synth_sta

crossed: $(SETUP) pex
	$(PYTHON) -m pytest -q crossed
	$(PYTHON) crossed/run.py --jobs 3

# The logic bench trains on these tt block figures; remake them after a change to the data path or the clock path.
# The run has its own folder, so a model bench run beside it cannot empty it. The figures are wanted whether or not
# the model's rows are met, so signoff's verdict is ignored here, and write_figures refuses a run that stopped early.
FIGURES_RUN ?= build/figures

figures: $(SETUP) pex
	-signoff sim signoff/chrono_slice.toml model --corner tt --out $(FIGURES_RUN)
	$(PYTHON) -c "from chrono_slice import link; link.write_figures('tests/cases/block_figures_tt.json', '$(FIGURES_RUN)/spec/model/tt')"

bathtub: $(SETUP) pex
	for corner in tt ss ff; do \
		signoff sim signoff/chrono_slice.toml model --corner $$corner && \
		$(PYTHON) doc/plot_bathtub.py build/signoff/chrono_slice.sim.model/spec/model/$$corner \
			--title "Bathtub at $$corner, link model from schematic block runs (model)" --output doc/bathtub_$$corner.png || exit 1; \
	done

training-plot: $(SETUP)
	$(PYTHON) doc/plot_training.py

eye: $(SETUP)
	$(PYTHON) doc/plot_eye.py build/signoff/chrono_slice.sim.lane_quiet/spec/lane_quiet/tt \
		--title "Slicer input, quiet lane, tt, schematic (lane_quiet)" --output doc/eye_quiet_tt.png

slicer-path: $(SETUP) pex
	signoff sim signoff/chrono_slice.toml slicer_path --corner ss

strongarm-decision: $(SETUP) layout
	signoff sim signoff/strongarm.toml strongarm_decision --corner ss,tt,ff

write-driver: $(SETUP) pex
	signoff sim signoff/chrono_slice.toml write_driver --corner tt

input-dc: $(SETUP) pex
	signoff sim signoff/chrono_slice.toml input_stage_dc --corner ss,tt,ff

channel: $(SETUP)
	$(PYTHON) channel/build_channel.py

layout:
	mkdir -p build/layout && rm -f build/layout/strongarm.gds
	printf 'quit -noprompt\n' | magic -dnull -noconsole -rcfile $(MAGICRC) layout/strongarm.tcl > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	@test -s build/layout/strongarm.gds || (tail -20 build/layout.log; exit 1)

# The lane simulates the drawn comparator with its parallel fingers merged, so it costs what the schematic does
pex: layout
	signoff extract signoff/strongarm.toml strongarm
	$(PYTHON) layout/merge_fingers.py build/extracted/strongarm.spice --output build/layout/strongarm_pex.spice

layout-plot: $(SETUP) layout
	$(PYTHON_EXE) doc/plot_layout.py build/layout/strongarm.gds --output doc/strongarm_layout.png

clean:
	rm -rf build .pytest_cache

# Read-protocol cases at every corner; the lane bench itself runs the idle-gap read at ss and tt and the flushed read at ss
.PHONY: protocol
protocol: $(SETUP) pex
	CHRONO_PROTOCOL=every signoff sim signoff/chrono_slice.toml lane --corner ss,tt,ff

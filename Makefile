PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff lane lane-quiet eye model logic slicer-offset slicer-path write-driver input-dc channel \
	figures bathtub training-plot layout layout-plot strongarm-decision clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

lane:
	signoff sim signoff/chrono_slice.toml lane --corner ss,tt,ff

lane-quiet:
	signoff sim signoff/chrono_slice.toml lane_quiet --corner tt

model:
	signoff sim signoff/chrono_slice.toml model --corner ss,tt,ff

logic:
	signoff sim signoff/chrono_slice.toml logic --corner tt

slicer-offset:
	signoff sim signoff/chrono_slice.toml slicer_offset --corner tt

# The logic bench trains on these tt block figures; remake them after a change to the data path
figures:
	signoff sim signoff/chrono_slice.toml model --corner tt
	$(PYTHON) -c "from chrono_slice import link; link.write_figures('tests/cases/block_figures_tt.json')"

bathtub:
	for corner in tt ss ff; do \
		signoff sim signoff/chrono_slice.toml model --corner $$corner && \
		$(PYTHON) doc/plot_bathtub.py build/signoff/chrono_slice.sim.model/spec/model/$$corner \
			--title "Bathtub at $$corner, link model from schematic block runs (model)" --output doc/bathtub_$$corner.png || exit 1; \
	done

training-plot:
	$(PYTHON) doc/plot_training.py

eye:
	$(PYTHON) doc/plot_eye.py build/signoff/chrono_slice.sim.lane_quiet/spec/lane_quiet/tt \
		--title "Slicer input, quiet lane, tt, schematic (lane_quiet)" --output doc/eye_quiet_tt.png

slicer-path:
	signoff sim signoff/chrono_slice.toml slicer_path --corner ss

strongarm-decision: layout
	signoff sim signoff/strongarm.toml strongarm_decision --corner ss,tt,ff

write-driver:
	signoff sim signoff/chrono_slice.toml write_driver --corner tt

input-dc:
	signoff sim signoff/chrono_slice.toml input_stage_dc --corner ss,tt,ff

channel:
	$(PYTHON) channel/build_channel.py

layout:
	mkdir -p build/layout && rm -f build/layout/strongarm.gds
	printf 'quit -noprompt\n' | magic -dnull -noconsole -rcfile $(MAGICRC) layout/strongarm.tcl > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	@test -s build/layout/strongarm.gds || (tail -20 build/layout.log; exit 1)

layout-plot: layout
	$(PYTHON_EXE) doc/plot_layout.py build/layout/strongarm.gds --output doc/strongarm_layout.png

clean:
	rm -rf build .pytest_cache

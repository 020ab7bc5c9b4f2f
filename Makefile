PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff lane eye slicer-path write-driver input-dc channel clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

lane:
	signoff sim signoff/chrono_slice.toml lane_quiet --corner tt

eye:
	$(PYTHON) doc/plot_eye.py build/signoff/chrono_slice.sim.lane_quiet/spec/lane_quiet/tt \
		--title "Slicer input, quiet lane, tt, schematic (lane_quiet)" --output doc/eye_quiet_tt.png

slicer-path:
	signoff sim signoff/chrono_slice.toml slicer_path --corner ss

write-driver:
	signoff sim signoff/chrono_slice.toml write_driver --corner tt

input-dc:
	signoff sim signoff/chrono_slice.toml input_stage_dc --corner ss,tt,ff

channel:
	$(PYTHON) channel/build_channel.py

clean:
	rm -rf build .pytest_cache

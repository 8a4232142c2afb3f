.PHONY: test unit layout latch signoff steer r1 band crossings picture datasheet model-cases

CORES = vga_input vga_tune vga_output vga_bias
SHIFTER = bit180 bit90 bit22p5 bit45 bit11p25 switch_driver bandgap gate_rail
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

test: unit layout latch signoff

unit:
	python3 -m pytest -q tests

# Magic draws the cores and the phase shifter's leaves into build/layout, then the
# resistors get the layers it leaves off. The kit's wide-line space rules, which its
# deck reports nothing for, are checked on each drawn cell. The leaves' extractions get their MOS fingers
# merged into build/merged, which the configurations simulate. The floorplan places the
# drawn bits with their coils' footprints and feed lines, and the feeds' lengths must
# match netlist/bit_feeds.sp.
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/vga_cores.tcl </dev/null > magic.log 2>&1
	cd build/layout && $(MAGIC) ../../layout/shifter.tcl </dev/null > shifter.log 2>&1
	for cell in $(CORES) $(SHIFTER); do python3 layout/resistor_blocks.py build/layout/$$cell.gds || exit 1; done
	python3 layout/wide_space.py $(CORES:%=build/layout/%.gds) $(SHIFTER:%=build/layout/%.gds)
	mkdir -p build/merged
	for cell in $(SHIFTER); do signoff extract layout/extract.toml $$cell > build/layout/extract_$$cell.log && python3 layout/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; done
	python3 layout/floorplan.py netlist/bit_wires.sp build/layout build/layout/shifter_floorplan.gds
	python3 layout/feed_lines.py --check netlist/bit_feeds.sp build/layout/shifter_floorplan.gds

# Yosys maps the state latch onto the kit's cells, and the converter writes it as a subcircuit
STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

latch: build/logic/state_latch.sp

build/logic/state_latch.sp: rtl/state_latch.sv synth/state_latch.tcl synth/json_to_spice.py
	mkdir -p build/logic
	yosys -q -l build/logic/yosys.log -c synth/state_latch.tcl
	python3 synth/json_to_spice.py --top state_latch build/logic/state_latch.json $(STDCELL) $@

signoff:
	signoff run signoff/vga.toml
	signoff run signoff/shifter.toml
	signoff run signoff/rx_chain.toml

# 32-code steering ramp at tt through the state latch, in four segments run at once, printing each code's phase and gain
steer: latch
	signoff sim signoff/rx_chain.toml steer --corner tt

# Lg, Cx and tuning span sweep at tt, ss_hot and ff_cold, written to doc/r1_sweep.rst
r1:
	python3 bench/vga_r1.py

# Tuning current span at the chosen Lg and Cx, on the schematic cores, printed in each corner's run.log
band:
	python3 bench/vga_swept.py
	signoff sim signoff/rx_chain.toml vga_band --schematic --corner tt,ss_hot,ff_cold

# Shortest bench of each block at the supply, temperature and passive crossings, written to doc/crossings.rst
crossings:
	python3 bench/crossings.py

# Picture of the phase shifter's floorplan above the drawn cells, for the datasheet
picture: layout
	python3 layout/picture.py $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp doc/layout.png --floorplan build/layout/shifter_floorplan.gds $(CORES:%=build/layout/%.gds) $(SHIFTER:%=build/layout/%.gds)

# Results table and curves of doc/datasheet.rst, from the last signoff runs of both configurations and make crossings
RUN ?= build/signoff
RUN_NAME ?= signoff run on signoff/rx_chain.toml and signoff/vga.toml
datasheet:
	python3 -m dahlia.datasheet $(RUN)/rx_chain --also signoff/vga.toml $(RUN)/vga --table doc/datasheet_results.rst --plots doc/datasheet --title "$(RUN_NAME)" --crossings build/crossings/figures.csv --crossings-title "make crossings"

# Touchstone cases of tests/test_model.py, from the model bench at tt
model-cases:
	python3 bench/model_cases.py

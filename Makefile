# eldtrim SCPA build

PDK_ROOT ?= /opt/pdk
PDK = ihp-sg13g2
export PDK_ROOT PDK

MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
SIZES = spice/scpa_sizes.spice eldtrim/sizes.tcl

SWITCHES = scpa_switch_k1 scpa_switch_k2 scpa_switch_k4 scpa_switch_k8 scpa_switch_k16
CELLS = scpa_unit scpa_unit_dummy $(SWITCHES) scpa_slice16 scpa_array
GDS = $(CELLS:%=build/gds/%.gds)
NETLISTS = scpa_unit scpa_unit_dummy scpa_switch scpa_slice16 scpa_array cml_buffer cml_to_cmos scpa_bias scpa_phase scpa

.PHONY: all build size netlists placement layouts test block-cost sweep-code phase-sweep floorplan clean \
	extract-array rails weights array-study array-cost warm-start

all: build sweep-code

build: size netlists layouts
	@mkdir -p build/log
	@CELLS="$(CELLS)" $(MAGIC) layout/summary.tcl > build/log/summary.log 2>&1; status=$$?; \
		grep "^summary:" build/log/summary.log; exit $$status

# Size the block; the table is rewritten only when its contents change
size:
	@mkdir -p build/log
	tclsh eldtrim/eldtrim.tcl size --run build/eldtrim/size

# Load every netlist at tt with the table just written
netlists: size
	@mkdir -p build/log
	tclsh eldtrim/eldtrim.tcl netlists $(NETLISTS:%=spice/%.spice)

# Time one transient of the whole block, default solver against KLU (outside CI)
block-cost: size
	tclsh eldtrim/eldtrim.tcl block-cost

# Sweep the amplitude code of the whole block at tt into doc/code_sweep.*
sweep-code: size
	tclsh eldtrim/eldtrim.tcl sweep-code

# Check the phase calibration against a sweep of the phase code into doc/phase_sweep.* (about 90 transients, outside CI)
phase-sweep: size
	tclsh eldtrim/eldtrim.tcl sweep

# Check the array's floorplan before it is drawn
placement:
	tclsh eldtrim/eldtrim.tcl placement --plan layout/scpa_array.plan

# Redraw the floorplan's picture after a change of the plan (outside CI)
floorplan:
	tclsh eldtrim/eldtrim.tcl placement --plan layout/scpa_array.plan --svg doc/array_floorplan.svg

layouts: size placement
	@$(MAKE) --no-print-directory $(GDS)

build/gds/scpa_unit.gds build/gds/scpa_unit_dummy.gds: build/gds/%.gds: layout/scpa_unit.tcl layout/common.tcl $(SIZES)
	@mkdir -p build/gds build/mag build/log
	CELL=$* $(MAGIC) layout/scpa_unit.tcl > build/log/$*.log 2>&1 || (tail -20 build/log/$*.log; exit 1)

build/gds/scpa_switch_k%.gds: layout/scpa_switch.tcl layout/common.tcl $(SIZES)
	@mkdir -p build/gds build/mag build/log
	CELL=scpa_switch_k$* K=$* $(MAGIC) layout/scpa_switch.tcl > build/log/scpa_switch_k$*.log 2>&1 || (tail -20 build/log/scpa_switch_k$*.log; exit 1)

build/gds/scpa_array.gds: layout/scpa_array.tcl layout/scpa_array.plan layout/scpa_unit.tcl eldtrim/placement.tcl build/gds/scpa_unit_dummy.gds $(SWITCHES:%=build/gds/%.gds) layout/common.tcl $(SIZES)
	@mkdir -p build/gds build/mag build/log
	CELL=scpa_array $(MAGIC) layout/scpa_array.tcl > build/log/scpa_array.log 2>&1 || (tail -20 build/log/scpa_array.log; exit 1)

build/gds/scpa_slice16.gds: layout/scpa_slice16.tcl build/gds/scpa_unit.gds build/gds/scpa_unit_dummy.gds build/gds/scpa_switch_k16.gds layout/common.tcl $(SIZES)
	@mkdir -p build/gds build/mag build/log
	CELL=scpa_slice16 $(MAGIC) layout/scpa_slice16.tcl > build/log/scpa_slice16.log 2>&1 || (tail -20 build/log/scpa_slice16.log; exit 1)

test: build
	tclsh tests/all.tcl

clean:
	rm -rf build

# RC stand-in of the whole block, for the benches' transient settings (outside CI)
.PHONY: standin
standin: build/gds/scpa_standin.gds
	signoff extract signoff/standin.toml scpa_standin

build/gds/scpa_standin.gds: layout/scpa_standin.tcl build/gds/scpa_slice16.gds layout/common.tcl
	@mkdir -p build/gds build/mag build/log
	CELL=scpa_standin $(MAGIC) layout/scpa_standin.tcl > build/log/scpa_standin.log 2>&1 || (tail -20 build/log/scpa_standin.log; exit 1)

# The extracted array and its measurements (outside CI)
extract-array: build/gds/scpa_array.gds
	@mkdir -p build/extracted
	signoff extract signoff/scpa.toml scpa_array --to build/extracted

rails: extract-array
	tclsh eldtrim/eldtrim.tcl rails

weights: extract-array
	tclsh eldtrim/eldtrim.tcl weights

array-study: extract-array
	tclsh eldtrim/eldtrim.tcl study-ratio --array build/extracted/scpa_array.spice --output doc/array_study.md

array-cost: extract-array
	tclsh eldtrim/eldtrim.tcl array-cost

# Warm start of later runs on the schematic block (outside CI)
warm-start: size
	tclsh eldtrim/eldtrim.tcl warm-start

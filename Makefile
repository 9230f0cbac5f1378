PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# A Python with the klayout module, for the floorplan pictures
PYTHON_EXE ?= python3
export PYTHON_EXE
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))
BLOCKS := $(filter azamp_%,$(CELLS))
PRIMITIVES := $(filter-out $(BLOCKS),$(CELLS))
ARRAYS := $(filter ccpair_% mirror_% diode_%,$(PRIMITIVES))
LIB := $(wildcard lib/*.tcl)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LAYOUTS := $(CELLS:%=build/layout/%.mag)
FLAT := $(PRIMITIVES:%=build/flat/%.ext)

.PHONY: all test unit check-centroid check-dummies check-rings check-held-node layout-checks hand-checks check-sizing sizing-doc pictures signoff clean
.DELETE_ON_ERROR:

SIZING := sizing/azsize.tcl sizing/point.sp sizing/leakage.sp checks/runlog.tcl $(wildcard cells/*.spice)

all: $(LAYOUTS) $(FLAT) build/sizing/sizing.rst

build/layout/%.mag: layout/%.tcl $(LIB) flow/draw.tcl
	@mkdir -p build/log
	CELL=$* OUT=build/layout $(MAGIC) flow/draw.tcl > build/log/$*.draw.log 2>&1 \
		|| { cat build/log/$*.draw.log; exit 1; }

# A block places built primitives, and the input stage is itself placed
build/layout/azamp_input.mag: $(addprefix build/layout/,ccpair_pin.mag resarray_2r.mag mirror_ptail.mag \
	ccpair_naux.mag mirror_ntaux.mag mirror_paux.mag)
build/layout/azamp_null.mag: $(addprefix build/layout/,azamp_input.mag mirror_nfold.mag mirror_pload.mag \
	diode_pcp.mag resarray_cas.mag resarray_fold_null.mag)
build/layout/azamp_main.mag: $(addprefix build/layout/,azamp_input.mag mirror_nfold.mag mirror_pload.mag \
	diode_pcp.mag resarray_cas.mag resarray_fold_main.mag mirror_pdrv.mag mirror_nout.mag resarray_rz.mag mimarray_comp.mag)

build/flat/%.ext: build/layout/%.mag flow/flatten.tcl
	@mkdir -p build/log
	CELL=$* LAYOUT=build/layout OUT=build/flat $(MAGIC) flow/flatten.tcl > build/log/$*.flat.log 2>&1 \
		|| { cat build/log/$*.flat.log; exit 1; }
	@test -s $@ || { echo "no extraction written for $*"; exit 1; }

# Every step runs, so that one failure does not hide the others
test: all
	@status=0; \
	tclsh tests/run.tcl || status=1; \
	$(MAKE) --no-print-directory check-sizing || status=1; \
	$(MAKE) --no-print-directory -k layout-checks || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory hand-checks || status=1; \
	exit $$status

unit:
	tclsh tests/run.tcl

layout-checks: check-centroid check-dummies check-rings check-held-node

check-centroid: all
	tclsh checks/centroid.tcl $(ARRAYS:%=build/flat/%.ext)

check-dummies: all
	tclsh checks/dummies.tcl $(ARRAYS:%=build/flat/%.ext)

# The ring check reads one ring a cell, so a block is judged through the
# primitives it places, which draw every device it has
check-rings: all
	tclsh checks/ring.tcl $(PRIMITIVES:%=build/flat/%.mag)

build/extracted/%.spice: build/layout/%.mag cells/%.spice signoff/primitives.toml
	@mkdir -p build/log
	signoff extract signoff/primitives.toml $* > build/log/$*.extract.log 2>&1 \
		|| { cat build/log/$*.extract.log; exit 1; }
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

# The schematic carries the held node's diffusion too, so that its leakage is the layout's
check-held-node: build/extracted/holdsw.spice
	@status=0; \
	tclsh checks/held_node.tcl build/log/holdsw.draw.log build/extracted/holdsw.spice || status=1; \
	tclsh checks/held_node.tcl build/log/holdsw.draw.log cells/holdsw.spice || status=1; \
	exit $$status

# Hand calculations against the figures of the last signoff run
SPEC := build/signoff/primitives/spec
hand-checks: build/extracted/holdsw.spice build/extracted/mimarray_hold.spice build/extracted/mimarray_comp.spice
	@status=0; \
	tclsh checks/pair_sigma.tcl || status=1; \
	tclsh checks/hold_charge.tcl || status=1; \
	tclsh checks/hold_noise.tcl || status=1; \
	tclsh checks/mirror_ratio.tcl -cell cells/mirror_ptail.spice -ref IN -out OUT1 $(SPEC)/tail/tt/run.log || status=1; \
	tclsh checks/mirror_ratio.tcl -cell cells/mirror_nfold.spice -ref X0 -out X1 $(SPEC)/mirror/tt/run.log || status=1; \
	tclsh checks/res_value.tcl || status=1; \
	tclsh checks/cap_value.tcl || status=1; \
	exit $$status

# The sizing's verdict is kept apart from its note, so that make builds the note
# even when a target is missed and check-sizing reports the miss
build/sizing/sizing.rst: $(SIZING)
	@mkdir -p build/sizing
	@rm -f $@ build/sizing/status
	tclsh sizing/azsize.tcl -work build/sizing/runs -rst $@ -run "this build" > build/sizing/report.txt 2>&1; \
		echo $$? > build/sizing/status
	@test -s $@ || { cat build/sizing/report.txt; exit 1; }

# The committed note must be the one the sizing makes now, apart from the line
# naming its run
check-sizing: build/sizing/sizing.rst
	@status=0; \
	tail -n 1 build/sizing/report.txt; \
	test "$$(cat build/sizing/status)" = 0 || { grep '^MISS' build/sizing/report.txt; status=1; }; \
	grep -v '^Made by the run' doc/sizing.rst > build/sizing/committed.rst || status=1; \
	grep -v '^Made by the run' build/sizing/sizing.rst > build/sizing/built.rst || status=1; \
	diff -u build/sizing/committed.rst build/sizing/built.rst \
		|| { echo "doc/sizing.rst is not what the sizing makes now; run make sizing-doc"; status=1; }; \
	exit $$status

# The committed floorplan picture, from the layout that signoff extracts
pictures: build/extracted/azamp_null.spice build/extracted/azamp_main.spice
	$(PYTHON_EXE) doc/floorplan.py build/extracted/azamp_null.gds azamp_null doc/azamp_null.png --width 1000 \
		--labels mirror_nfold=sinks mirror_pload=load azamp_input=input resarray_cas=Rcas resarray_fold_null=Rfold \
		diode_pcp=pcp
	$(PYTHON_EXE) doc/floorplan.py build/extracted/azamp_main.gds azamp_main doc/azamp_main.png --width 1200 \
		--labels mirror_nfold=sinks mirror_pload=load azamp_input=input resarray_cas=Rcas resarray_fold_main=Rfold \
		mirror_pdrv=driver mirror_nout=sink resarray_rz=Rz mimarray_comp=C_C diode_pcp=pcp

build/extracted/azamp_null.spice build/extracted/azamp_main.spice: build/extracted/%.spice: build/layout/%.mag signoff/azamp.toml
	@mkdir -p build/log
	signoff extract signoff/azamp.toml $* > build/log/$*.extract.log 2>&1 \
		|| { cat build/log/$*.extract.log; exit 1; }

sizing-doc:
	tclsh sizing/azsize.tcl -work build/sizing/runs -rst doc/sizing.rst

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build spec

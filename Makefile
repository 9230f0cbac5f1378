PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))
ARRAYS := $(filter ccpair_% mirror_%,$(CELLS))
LIB := $(wildcard lib/*.tcl)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LAYOUTS := $(CELLS:%=build/layout/%.mag)
FLAT := $(CELLS:%=build/flat/%.ext)

.PHONY: all test unit check-centroid check-dummies check-rings check-held-node layout-checks hand-checks signoff clean
.DELETE_ON_ERROR:

all: $(LAYOUTS) $(FLAT)

build/layout/%.mag: layout/%.tcl $(LIB) flow/draw.tcl
	@mkdir -p build/log
	CELL=$* OUT=build/layout $(MAGIC) flow/draw.tcl > build/log/$*.draw.log 2>&1 \
		|| { cat build/log/$*.draw.log; exit 1; }

build/flat/%.ext: build/layout/%.mag flow/flatten.tcl
	@mkdir -p build/log
	CELL=$* LAYOUT=build/layout OUT=build/flat $(MAGIC) flow/flatten.tcl > build/log/$*.flat.log 2>&1 \
		|| { cat build/log/$*.flat.log; exit 1; }
	@test -s $@ || { echo "no extraction written for $*"; exit 1; }

# Every step runs, so that one failure does not hide the others
test: all
	@status=0; \
	tclsh tests/run.tcl || status=1; \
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

check-rings: all
	tclsh checks/ring.tcl $(CELLS:%=build/flat/%.mag)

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

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build spec

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))
PAIRS := $(filter ccpair_%,$(CELLS))
LIB := $(wildcard lib/*.tcl)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LAYOUTS := $(CELLS:%=build/layout/%.mag)
FLAT := $(CELLS:%=build/flat/%.ext)

.PHONY: all test unit check-centroid check-dummies check-rings layout-checks signoff clean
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
	$(MAKE) --no-print-directory layout-checks || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	tclsh checks/pair_sigma.tcl || status=1; \
	exit $$status

unit:
	tclsh tests/run.tcl

layout-checks: check-centroid check-dummies check-rings

check-centroid: all
	tclsh checks/centroid.tcl $(PAIRS:%=build/flat/%.ext)

check-dummies: all
	tclsh checks/dummies.tcl $(PAIRS:%=build/flat/%.ext)

check-rings: all
	tclsh checks/ring.tcl $(PAIRS:%=build/flat/%.mag)

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build spec

#------------------------------------------------------------------------
# Makefile  Views, tests and sign-off of the tub-smith library
#------------------------------------------------------------------------

MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS    := $(shell echo 'source cells.tcl; puts [cells::names yes]' | tclsh)
SOURCES  := tech/template.tcl cells.tcl $(wildcard gen/*.tcl gen/cells/*.tcl)
JOBS     ?= $(shell nproc)

GDS      := $(CELLS:%=build/gds/%.gds)
ABSTRACT := build/abstract/tubsmith.lef build/abstract/tubsmith_site.lef
VERILOG  := build/verilog/tubsmith.v

.PHONY: all views update test unit signoff clean

all: views

views: $(GDS) $(ABSTRACT) $(VERILOG)

# one Magic run per cell, each in its own run folder under build/run
build/gds/%.gds: $(SOURCES)
	@mkdir -p build/log
	TUB_CELL=$* TUB_OUT=$(CURDIR)/build $(MAGIC) gen/build.tcl > build/log/$*.log 2>&1 \
		|| { tail -5 build/log/$*.log; exit 1; }
	@test -s $@ && test -s build/mag/$*.mag && test -s build/lef/$*.lef \
		|| { echo "build: $* left no views; see build/log/$*.log"; tail -5 build/log/$*.log; exit 1; }

$(ABSTRACT) &: $(GDS) gen/lef.tcl
	tclsh gen/lef.tcl build/lef build/abstract $(CELLS)

$(VERILOG): cells.tcl char/verilog.tcl
	tclsh char/verilog.tcl $@

# copy the rebuilt views over the committed ones
update: $(ABSTRACT) $(VERILOG)
	cp $(ABSTRACT) lef/
	cp $(VERILOG) verilog/

unit:
	tclsh tests/all.tcl

signoff:
	signoff run signoff/tub-smith.toml

# each stage's time and result go to build/ci/stages for .ci/run
test:
	@rm -f build/ci/unit-counts
	@mkdir -p build/ci
	TUB_COUNTS=build/ci/unit-counts bash .ci/timed unit tclsh tests/all.tcl
	bash .ci/timed generator $(MAKE) -j$(JOBS) views
	bash .ci/timed signoff signoff run signoff/tub-smith.toml

clean:
	rm -rf build

#------------------------------------------------------------------------
# Makefile  Views, tests and sign-off of the tub-smith library
#------------------------------------------------------------------------

#------------------------------------------------------------------------
# Kit, jobs and guards
#------------------------------------------------------------------------

ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc),)
$(error PDK_ROOT must name the folder that holds ihp-sg13g2 (for example /opt/pdk); it is '$(PDK_ROOT)')
endif

# release cells from cells.tcl alone, variants from their own target
ifneq ($(TUB_OPTIONS)$(TUB_VARIANT),)
$(error TUB_OPTIONS or TUB_VARIANT is set; release cells are built from cells.tcl alone, and a variant with make variant NAME=... CELL=... OPTIONS="...")
endif

JOBS     ?= $(shell nproc)
MAKEFLAGS += -j$(JOBS)

MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS    := $(shell echo 'source cells.tcl; puts [cells::names yes]' | tclsh)
LOGIC    := $(shell echo 'source cells.tcl; foreach c [cells::names yes] { if {[cells::field $$c function] ne ""} { lappend l $$c } }; puts $$l' | tclsh)
SOURCES  := tech/template.tcl cells.tcl $(wildcard gen/*.tcl gen/cells/*.tcl)

GDS      := $(CELLS:%=build/gds/%.gds)
ABSTRACT := build/abstract/tubsmith.lef build/abstract/tubsmith_site.lef
VERILOG  := build/verilog/tubsmith.v
EXTRACTED := $(LOGIC:%=build/extracted/%.spice)

.PHONY: all views liberty block update test unit signoff datasheet variant clean

all: views liberty

TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

views: $(GDS) $(ABSTRACT) build/abstract/openroad.txt

# one Magic run per cell, each in its own run folder under build/run
build/gds/%.gds: $(SOURCES)
	@mkdir -p build/log
	env -u TUB_OPTIONS -u TUB_VARIANT TUB_CELL=$* TUB_OUT=$(CURDIR)/build \
		$(MAGIC) gen/build.tcl < /dev/null > build/log/$*.log 2>&1 \
		|| { tail -5 build/log/$*.log; exit 1; }
	@test -s $@ && test -s build/mag/$*.mag && test -s build/lef/$*.lef \
		|| { echo "build: $* left no views; see build/log/$*.log"; tail -5 build/log/$*.log; exit 1; }

# a variant of one cell, by name, into build/variant/NAME
variant:
	@test -n "$(NAME)" -a -n "$(CELL)" \
		|| { echo 'usage: make variant NAME=INVX1L20 CELL=INVX1 OPTIONS="nmos_l 2.00 pmos_l 2.00"'; exit 1; }
	@mkdir -p build/log
	TUB_CELL=$(CELL) TUB_VARIANT=$(NAME) TUB_OPTIONS="$(OPTIONS)" TUB_OUT=$(CURDIR)/build \
		$(MAGIC) gen/build.tcl < /dev/null > build/log/variant_$(NAME).log 2>&1 \
		|| { tail -5 build/log/variant_$(NAME).log; exit 1; }

$(ABSTRACT) &: $(GDS) gen/lef.tcl char/lefsize.tcl
	tclsh gen/lef.tcl build/lef build/abstract $(CELLS)

# the abstracts as OpenROAD reads them, beside the kit's technology LEF
build/abstract/openroad.txt: $(ABSTRACT) gen/lefcheck.tcl char/lefsize.tcl
	tclsh gen/lefcheck.tcl $(TECH_LEF) build/abstract/tubsmith_site.lef build/abstract/tubsmith.lef > $@.part
	mv $@.part $@

#------------------------------------------------------------------------
# Routed block
#------------------------------------------------------------------------

# The block reads the committed LEF and tt Liberty, which signoff's rebuilt
# check holds equal to the rebuilt ones, so it need not wait for the corners.
BLOCK     := build/block
BLOCK_RTL := $(wildcard block/rtl/*.v)
TT_LIB    := lib/tubsmith_tt_3p30V_25C_0p00VNB.lib
SS_LIB    := lib/tubsmith_ss_3p00V_125C_0p00VNB.lib

block: $(BLOCK)/equiv.txt $(BLOCK)/routed.gds $(BLOCK)/tiecheck_placed.txt $(BLOCK)/tiecheck_routed.txt $(BLOCK)/sta.txt

$(BLOCK)/synth.v: $(BLOCK_RTL) block/synth.tcl cells.tcl char/libparse.tcl $(TT_LIB)
	@mkdir -p $(BLOCK)
	TMPDIR=/tmp yosys -Q -q -l $(BLOCK)/synth.log -c block/synth.tcl -- $(BLOCK) $(TT_LIB)

$(BLOCK)/equiv.txt: $(BLOCK)/synth.v $(BLOCK_RTL) verilog/tubsmith.v block/equiv.tcl
	yosys -Q -q -l $(BLOCK)/equiv.log -c block/equiv.tcl -- $(BLOCK)/synth.v > $@.part
	mv $@.part $@

$(BLOCK)/placed.odb $(BLOCK)/routed.odb $(BLOCK)/routed.def $(BLOCK)/flow_report.txt &: $(BLOCK)/synth.v block/flow.tcl block/taps.tcl tech/template.tcl cells.tcl lef/tubsmith.lef lef/tubsmith_site.lef $(TT_LIB)
	TUB_BLOCK=$(BLOCK) openroad -exit -no_init -threads $(JOBS) block/flow.tcl > $(BLOCK)/flow.log 2>&1 \
		|| { tail -5 $(BLOCK)/flow.log; exit 1; }

$(BLOCK)/routed.gds $(BLOCK)/routed.png &: $(BLOCK)/routed.def block/merge.py $(GDS)
	TUB_BLOCK=$(BLOCK) klayout -zz -r block/merge.py > $(BLOCK)/merge.log 2>&1 || { cat $(BLOCK)/merge.log; exit 1; }

# tub ties of the placed and the final block
$(BLOCK)/tiecheck_%.txt: $(BLOCK)/%.odb block/tiecheck.tcl block/taps.tcl tech/template.tcl cells.tcl
	tclsh block/tiecheck.tcl $< > $@.part || { cat $@.part; exit 1; }
	mv $@.part $@

$(BLOCK)/sta.txt: $(BLOCK)/routed.odb block/sta.tcl $(TT_LIB) $(SS_LIB)
	TUB_STA_DB=$(BLOCK)/routed.odb TUB_STA_OUT=$(BLOCK) \
		openroad -exit -no_init -no_splash -threads 1 -log $(BLOCK)/sta.log block/sta.tcl > /dev/null \
		|| { tail -5 $(BLOCK)/sta.log; exit 1; }

#------------------------------------------------------------------------
# Characterisation
#------------------------------------------------------------------------

$(VERILOG): cells.tcl char/verilog.tcl char/libparse.tcl build/lib/tubsmith_tt_3p30V_25C_0p00VNB.lib
	tclsh char/verilog.tcl $@ build/lib/tubsmith_tt_3p30V_25C_0p00VNB.lib

# netlists that the characterisation and the sign-off both simulate
$(EXTRACTED) &: $(LOGIC:%=build/gds/%.gds) $(LOGIC:%=cdl/%.cdl) signoff/tub-smith.toml
	signoff extract signoff/tub-smith.toml $(LOGIC) > build/log/extract.log 2>&1 \
		|| { tail -5 build/log/extract.log; exit 1; }

# one job per arc and corner, each in its own run folder under build/char
build/char/jobs.mk: cells.tcl char/liberty.tcl char/corners.tcl signoff/tub-smith.limits.toml signoff/tub-smith.toml
	tclsh char/liberty.tcl makefile $@

-include build/char/jobs.mk

# VNB sweep of the logic cells against the Liberty of each bias point,
# one job per condition, cell and input (rules in bias/jobs.mk)
build/char/bias/jobs.mk: cells.tcl char/bias.tcl char/liberty.tcl char/corners.tcl signoff/tub-smith.limits.toml signoff/tub-smith.toml
	tclsh char/bias.tcl makefile $@

-include build/char/bias/jobs.mk

# device resistance study, linear model of each corner (rules in jobs.mk)
# and the fanout-of-four comparison
STUDIES := build/char/resistance/resistance.txt build/char/fo4/fo4.txt build/char/fo4/fo4check.txt $(MODELS) $(BIAS)

# pin capacitance of NAND2X1 A against INVX1 driving it
PINCAP  := build/char/tt/NAND2X1/static/pincap_A.txt build/char/ss/NAND2X1/static/pincap_A.txt

build/char/%/NAND2X1/static/pincap_A.txt: build/char/%/NAND2X1/static/result.txt build/extracted/INVX1.spice char/pincap.tcl char/liberty.tcl char/spice.tcl
	tclsh char/pincap.tcl check $* NAND2X1 A $< > $@.part || { cat $@.part; exit 1; }
	mv $@.part $@

build/char/resistance/resistance.txt: char/resistance.tcl char/corners.tcl tech/template.tcl signoff/tub-smith.limits.toml signoff/tub-smith.toml
	tclsh char/resistance.tcl build/char/resistance

# one ngspice run for each of our cells beside the kit's
FO4_CELLS := $(shell tclsh char/fo4.tcl pairs | cut -d' ' -f1)
FO4_PARTS := $(FO4_CELLS:%=build/char/fo4/%/fo4.txt)

build/char/fo4/%/fo4.txt: build/extracted/%.spice char/fo4.tcl char/spice.tcl char/corners.tcl cells.tcl signoff/tub-smith.limits.toml signoff/tub-smith.toml
	tclsh char/fo4.tcl build/char/fo4/$* $*

build/char/fo4/fo4.txt: $(FO4_PARTS) char/fo4.tcl
	tclsh char/fo4.tcl merge $@ $(FO4_PARTS)

# linear model at fanout of four against the settled chain
build/char/fo4/fo4check.txt: build/lib/tubsmith_tt_3p30V_25C_0p00VNB.lib build/char/fo4/fo4.txt char/model.tcl char/fo4.tcl char/libparse.tcl char/spice.tcl
	tclsh char/model.tcl fo4check $< build/char/fo4/fo4.txt > $@.part || { cat $@.part; exit 1; }
	mv $@.part $@

liberty: $(LIBERTY) $(VERILOG) $(STUDIES) $(PINCAP)

# Monte Carlo sigma against size, from the samples of the last signoff run;
# a miss is written in the table and does not stop make
build/char/sigma/sigma.txt build/char/sigma/sigma.svg &: build/signoff/tub-smith/report.json char/sigma.tcl char/spice.tcl tech/template.tcl
	tclsh char/sigma.tcl build/signoff/tub-smith build/char/sigma

# copy the rebuilt views over the committed ones
update: $(ABSTRACT) $(VERILOG) $(LIBERTY)
	cp $(ABSTRACT) lef/
	cp $(VERILOG) verilog/
	cp $(LIBERTY) lib/

unit:
	tclsh tests/all.tcl

# Largest forward bias that the tub rows allow, one search per forward-biased
# corner on the tub bench's runs of the last signoff run, and the
# quasi-static check of the conduction sum. The second search takes the
# forward peak alone, because the conduction row holds at no forward bias.
FBB_ROWS    ?= forward_peak,conduction_peak forward_peak
FBB_CORNERS := $(shell tclsh char/fbb.tcl corners)
FBB_PARTS   := $(FBB_CORNERS:%=build/char/fbb/search/%.txt)
FBB_SOURCES := build/signoff/tub-smith/report.json char/fbb.tcl bench/tub.tcl char/corners.tcl signoff/tub-smith.toml

build/char/fbb/search/%.txt: $(FBB_SOURCES)
	tclsh char/fbb.tcl search $* $@.part $(FBB_ROWS)
	mv $@.part $@

build/char/fbb/static.txt: $(FBB_SOURCES)
	tclsh char/fbb.tcl static $@.part
	mv $@.part $@

build/char/fbb/fbb.txt: $(FBB_PARTS) char/fbb.tcl
	tclsh char/fbb.tcl merge $@ $(FBB_PARTS)

# after signoff run, whose report the datasheet reads and names; the block's
# picture and the plots are copied beside it into doc/
BLOCK_REPORTS := $(BLOCK)/flow_report.txt $(BLOCK)/tiecheck_routed.txt $(BLOCK)/sta.txt $(BLOCK)/routed.png

datasheet: $(LIBERTY) $(STUDIES) build/char/resistance/idsat.txt build/signoff/tub-smith/report.json build/char/sigma/sigma.txt build/char/fbb/fbb.txt build/char/fbb/static.txt $(BLOCK_REPORTS)
	tclsh char/datasheet.tcl doc/datasheet.rst

build/char/resistance/idsat.txt: build/char/resistance/resistance.txt

signoff:
	signoff run -j $(JOBS) signoff/tub-smith.toml

# Each stage's time and result go to build/ci/stages for .ci/run. The
# drawn checks and the routed block are judged before any corner is
# characterised, so a layout or routing fault stops the run early.
DRAWN := drc,abutment,lvs,pex,lef,original,routed

test:
	@rm -f build/ci/unit-counts
	@mkdir -p build/ci
	TUB_COUNTS=build/ci/unit-counts bash .ci/timed unit tclsh tests/all.tcl
	bash .ci/timed generator $(MAKE) views
	bash .ci/timed block $(MAKE) block
	bash .ci/timed drawn signoff run -j $(JOBS) --only $(DRAWN) --out build/signoff/drawn signoff/tub-smith.toml
	bash .ci/timed characterisation $(MAKE) liberty
	bash .ci/timed signoff signoff run -j $(JOBS) signoff/tub-smith.toml
	bash .ci/timed skew signoff run -j $(JOBS) --only spec --out build/signoff/skew signoff/skew.toml

clean:
	rm -rf build

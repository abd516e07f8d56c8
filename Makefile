# leymo: sizing, netlists, layout and sign-off of the sampling head

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python
export PDK_ROOT PYTHON_EXE

LEYMO = tclsh bin/leymo
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC_SG13G2 = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sky130 sg13g2 check check-clocked check-stretch test characterise clean

all: sky130 sg13g2

sky130: build/sky130/size.txt designs/sky130/sampling_head.spice build/sky130/sampling_head.gds

sg13g2: build/sg13g2/size.txt designs/sg13g2/sampling_head.spice build/sg13g2/sampling_head.gds

# hand analysis
build/%/size.txt: kits/%/tables.tcl specs/head.tcl signoff/head_%.limits.toml lib/leymo/*.tcl
	mkdir -p $(dir $@)
	$(LEYMO) size $* > $@.part
	mv $@.part $@
	cat $@

# schematic netlists
designs/%/sampling_head.spice: build/%/size.txt
	$(LEYMO) netlist $*

# layout
layout/sky130/sampling_head.tcl: build/sky130/size.txt
	$(LEYMO) layout sky130

build/sky130/sampling_head.gds: layout/sky130/sampling_head.tcl
	mkdir -p build/sky130
	rm -f build/sky130/sampling_head.gds build/sky130/head_amp.gds
	cd build/sky130 && $(MAGIC) ../../layout/sky130/sampling_head.tcl > magic.log 2>&1 < /dev/null
	test -s build/sky130/sampling_head.gds && test -s build/sky130/head_amp.gds

layout/sg13g2/sampling_head.tcl: build/sg13g2/size.txt
	$(LEYMO) layout sg13g2

build/sg13g2/sampling_head.gds: layout/sg13g2/sampling_head.tcl
	mkdir -p build/sg13g2
	rm -f build/sg13g2/sampling_head.gds build/sg13g2/head_amp.gds
	cd build/sg13g2 && $(MAGIC_SG13G2) ../../layout/sg13g2/sampling_head.tcl > magic.log 2>&1 < /dev/null
	test -s build/sg13g2/sampling_head.gds && test -s build/sg13g2/head_amp.gds

# kit tables; slow, run after a kit or model change and commit the result
characterise:
	$(LEYMO) characterise sky130
	$(LEYMO) characterise sg13g2

test:
	tclsh tests/all.tcl

# clocked requirements on the track runs that sign-off left in build/signoff
check-clocked:
	$(LEYMO) check-clocked sky130 sg13g2

# stretch rows of the same runs against their leymo:stretch rows
check-stretch:
	$(LEYMO) check-stretch sky130 sg13g2

# tests, then every sign-off configuration whole, then the clocked and stretch checks on the runs
# that sign-off has just written; each configuration and each of the two checks count as one case
# the area and guard-ring tests read both layouts, so they are built first
check: build/sky130/sampling_head.gds build/sg13g2/sampling_head.gds
	@tclsh tests/all.tcl; tests=$$?; \
	passed=0; failed=0; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    if signoff run $$config; then passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	done; \
	echo "== leymo check-clocked"; \
	if $(LEYMO) check-clocked sky130 sg13g2; then clocked=1; else clocked=0; fi; \
	echo "== leymo check-stretch"; \
	if $(LEYMO) check-stretch sky130 sg13g2; then stretch=1; else stretch=0; fi; \
	read test_passed test_failed test_missed < build/tests/counts; \
	echo "signoff: $$passed configurations passed or open, $$failed failed"; \
	echo "$$((test_passed + passed + clocked + stretch)) passed, $$((test_failed + failed + 2 - clocked - stretch)) failed"; \
	test $$tests -eq 0 -a $$failed -eq 0 -a $$clocked -eq 1 -a $$stretch -eq 1

clean:
	rm -rf build

# PARVIS build: leaf netlists from xschem, tests, sign-off

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
PYTHON ?= python3

.PHONY: all netlists test signoff layout layout-picture clean crossings

all: netlists

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt lines, so they are restored for the leaf to be included.
# Without a .xschem folder in HOME some runs exit 1 and write nothing.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(@D)/$*.raw.spice > $@
	rm -f $(@D)/$*.raw.spice
	grep -q '^\.subckt $* ' $@

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: netlists build/layout/colcore.gds build/layout/colcore.spice

build/layout/colcore.gds: layout/colcore.tcl
	@mkdir -p $(@D)
	rm -f $@
	COLCORE_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/colcore.log 2>&1
	test -s $@

# LVS compares against colcore without its wire estimates (the capacitor cards), which extraction replaces.
build/layout/colcore.spice: spice/colcore.sp build/xschem/precharge.spice build/xschem/colmux4.spice \
		build/xschem/wrdrv.spice build/xschem/sense_amp.spice
	@mkdir -p $(@D)
	cat $(filter build/xschem/%,$^) > $@
	sed -e '/^[cC]/d' spice/colcore.sp >> $@

layout-picture: doc/colcore_layout.png

doc/colcore_layout.png: build/layout/colcore.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/parvis.toml

clean:
	rm -rf build

# Each block's shortest bench once at the crossings of the ranges, outside CI: slow process at low supply and
# cold, fast process at low supply and hot. The results are recorded in doc/crossings.md.
CROSSING_BENCHES := snm qcrit write split trim rw
CROSSING_FLAGS ?=
crossings: netlists
	@mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	    signoff sim signoff/parvis.toml $$bench --corner ss --at temp=-40 --samples 4 -j 4 $(CROSSING_FLAGS) \
	        --out build/crossings/$$bench.ss_cold > build/crossings/$$bench.ss_cold.log 2>&1 || echo "$$bench failed at ss cold"; \
	    signoff sim signoff/parvis.toml $$bench --corner ff --at vdd=1.62 --at temp=125 --samples 4 -j 4 $(CROSSING_FLAGS) \
	        --out build/crossings/$$bench.ff_low_hot > build/crossings/$$bench.ff_low_hot.log 2>&1 || echo "$$bench failed at ff low hot"; \
	done
	tail -n 4 build/crossings/*.log

# PARVIS build: leaf netlists from xschem, tests, sign-off

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
PYTHON ?= python3

.PHONY: all netlists test signoff clean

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

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/parvis.toml

clean:
	rm -rf build

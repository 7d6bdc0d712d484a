# himosc build

LEAVES := himosc_ctrl himosc_bias himosc_ladder himosc_follower \
          himosc_comparator himosc_charge himosc_tcap himosc_latch
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --preinit 'set top_is_subckt 1; set undo_type memory'
export PDK ?= ihp-sg13g2

.PHONY: all netlists freq test check clean

all: netlists freq

netlists: $(NETLISTS)

# netlist one leaf; xschem needs a .xschem folder in HOME
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	@rm -f $@
	cd xschem && $(XSCHEM) -o ../build/netlist -N $*.spice $*.sch >/dev/null 2>&1
	@grep -q '^.subckt $* ' $@ || { echo "xschem wrote no netlist for $*"; rm -f $@; exit 1; }

# range A frequency at typical
freq: netlists
	signoff sim signoff/himosc.toml freq_a --corner tt

# unit tests of the project's own measurement code
test:
	python3 -m pytest -q tests

# every configuration, whole
check: netlists test
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

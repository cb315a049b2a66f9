USHER := target/release/usher
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')
CARGO ?= cargo
PYTHON_EXE ?= python3
export PYTHON_EXE
TILE := tile_mixed
TILE_GDS := build/tile/$(TILE).gds
PROBE_GDS := build/tile/probe_topologies.gds
KIT := $(PDK_ROOT)/ihp-sg13g2

CORNERS := typ_1p20V_25C slow_1p08V_125C
LIBS := $(CORNERS:%=build/lib/usher_%.lib)

.PHONY: all gds lef tile probe lib benches test extract signoff handcheck check clean

all: gds lef tile lib benches

$(USHER): $(SOURCES)
	$(CARGO) build --release --locked
	touch $@

gds: $(USHER)
	$(USHER) gds

lef: $(USHER)
	$(USHER) lef

tile: $(TILE_GDS)

# One switch of every multiplexer topology, routed as the tile is; neither all nor check runs it.
probe: $(PROBE_GDS)

# The flow's log goes to build/tile; its last lines name the router's totals.
# The tile is timed on the committed Liberty, so that it routes before characterisation runs.
build/tile/%.gds: $(USHER) tech/rules.toml tile/%.v tile/flow.tcl tile/rules.tcl tile/stream.py $(CORNERS:%=lib/usher_%.lib) | gds lef
	mkdir -p build/tile
	rm -f build/tile/$*.*
	DESIGN=$* USHER=$(USHER) CORNERS="$(CORNERS)" LIB_DIR=lib openroad -no_init -exit tile/flow.tcl > build/tile/$*.log 2>&1 \
	  || { tail -n 20 build/tile/$*.log; exit 1; }
	grep -E '^tile:|^Design area|TAP-0005|DPL-0001|ANT-000[12]' build/tile/$*.log
	grep -E '^Total (wire length|number of vias) =' build/tile/$*.log | tail -n 2
	for corner in $(CORNERS); do \
	  $(USHER) timing build/tile/$*.$$corner.timing lib/usher_$$corner.lib || exit 1; \
	done
	$(PYTHON_EXE) tile/stream.py --def build/tile/$*.def \
	  --tech-lef $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef --map $(KIT)/libs.tech/klayout/tech/sg13g2.map \
	  --lef-dir build/lef --gds-dir build/gds --out $@

lib: $(LIBS)

# One run writes the Liberty of every corner and the Verilog views; its runs go to build/characterise.
$(LIBS) &: $(USHER) signoff/usher.toml signoff/usher.limits.toml $(wildcard cells/*/*.v) | extract
	$(USHER) characterise

# The study decks size their walk windows from the committed Liberty and the kit's.
benches: $(USHER)
	$(USHER) benches

test: $(USHER)
	$(CARGO) test --release --locked

extract: gds lef
	signoff extract signoff/usher.toml

signoff: gds lef $(TILE_GDS) $(LIBS) benches
	signoff run signoff/usher.toml

# The hand checks and each bench's processor time, read from the logs of the last sign-off run.
handcheck: $(USHER)
	$(USHER) handcheck build/signoff/usher

# Each step prints the core-minutes it took, because CI's budget is counted that way.
check:
	tools/timed build $(MAKE) --no-print-directory gds lef
	tools/timed tile $(MAKE) --no-print-directory tile
	tools/timed extract $(MAKE) --no-print-directory extract
	tools/timed characterise $(MAKE) --no-print-directory lib
	tools/timed benches $(MAKE) --no-print-directory benches
	tools/timed test $(MAKE) --no-print-directory test
	tools/timed signoff $(MAKE) --no-print-directory signoff
	tools/timed handcheck $(MAKE) --no-print-directory handcheck

clean:
	rm -rf build

USHER := target/release/usher
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')
CARGO ?= cargo
PYTHON_EXE ?= python3
export PYTHON_EXE

.PHONY: all gds lef test extract signoff check clean

all: gds lef

$(USHER): $(SOURCES)
	$(CARGO) build --release --locked
	touch $@

gds: $(USHER)
	$(USHER) gds

lef: $(USHER)
	$(USHER) lef

test: $(USHER)
	$(CARGO) test --release --locked

extract: gds lef
	signoff extract signoff/usher.toml

signoff: gds lef
	signoff run signoff/usher.toml

# Each step prints the core-minutes it took, because CI's budget is counted that way.
check:
	tools/timed build $(MAKE) --no-print-directory all
	tools/timed test $(MAKE) --no-print-directory test
	tools/timed extract $(MAKE) --no-print-directory extract
	tools/timed signoff $(MAKE) --no-print-directory signoff

clean:
	rm -rf build

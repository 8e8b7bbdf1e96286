# ---------------------------------------------------------------------------
# Makefile : set-up, library builds and checks
# ---------------------------------------------------------------------------
TCLSH    ?= tclsh
WEARCHAR := $(TCLSH) bin/wearchar
CELLS    := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__a21oi_2 \
            sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1 \
            sky130_fd_sc_hd__conb_1
CORNERS  := fresh_typ cabin_end_hot
GRIDS    := fresh_typ cabin_end_hot cabin_end_hot_powerlaw
PACKAGES := tcl-dev tcllib gnuplot-nox

EXT      := build/ext/wearchar_cet.so
TCLINC   ?= /usr/include/tcl8.6

.PHONY: all install ext lib check study bench refine anchor clean

all: lib

# Debian packages, installed only when one is missing
install:
	@missing=""; for package in $(PACKAGES); do \
	    dpkg -s $$package >/dev/null 2>&1 || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then \
	    echo "installing$$missing"; \
	    apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q $$missing; \
	fi
	@for tool in ngspice sta yosys signoff gcc; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@$(MAKE) --no-print-directory ext

# C extension of the CET map, against Tcl's stubs
ext: $(EXT)

$(EXT): src/cet.c
	@mkdir -p $(dir $@)
	gcc -O2 -fPIC -shared -Wall -Wextra -I$(TCLINC) -o $@ $< -ltclstub8.6 -lm

lib: install
	$(WEARCHAR) cells $(CELLS)
	$(WEARCHAR) shift -method cet -mission cabin
	$(WEARCHAR) lib -corner "$(CORNERS)"

check: install
	$(TCLSH) tests/check.tcl

# power-law and logmsa libraries with their gates and signoff; not in CI
study: install
	$(TCLSH) tests/check.tcl study

# CET cabin mission over every built PMOS, timed
bench: install
	$(WEARCHAR) cells $(CELLS)
	$(WEARCHAR) shift -method cet -mission cabin
	$(TCLSH) tests/bench_cet.tcl

# refinement run: rewrites kits/sky130_fd_sc_hd/grids.tcl
refine: install
	$(WEARCHAR) cells $(CELLS)
	$(WEARCHAR) shift -method "powerlaw cet" -mission cabin
	$(WEARCHAR) refine -corners "$(GRIDS)"

# trap statistics search: rewrites kits/sky130_fd_sc_hd/ageing.tcl
anchor: ext
	$(TCLSH) bin/anchor sky130_fd_sc_hd

clean:
	rm -rf build

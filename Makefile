# helm-current build and test

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES   := hc_bias hc_cell hc_inv hc_driver hc_sink hc_amp hc_omirror_p hc_omirror_n
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
DRAWN    := hc_amp hc_omirror_p hc_omirror_n hc_sink hc_bias hc_inv hc_driver hc_cell hc_array
LAYOUTS  := $(DRAWN:%=build/layout/%.gds)
PYTHON   ?= python3
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists array layout model transfer rules plots test pytest signoff crossings amplifier \
        compliance mismatch300 array_ir clean

all: netlists array layout model

# the whole circuit at tt, codes 0, 64 and 127 in both ranges (about a minute on two cores); the
# configuration simulates the drawn leaves, so their layouts come first
transfer: netlists array layout model
	signoff sim signoff/helm_current.toml transfer --corner tt

netlists: $(NETLISTS)

# xschem exits 1 now and then when HOME has no .xschem, so the folder is made first
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "no netlist for $*"; exit 1; }

# the generated device cells of the first three scripts share build/layout, so they run one at a
# time; the later scripts keep theirs in build/layout/CELL.work
layout: $(LAYOUTS)

# the array places the unit cell and the bit driver, and reads the placement table
build/layout/hc_array.gds: build/layout/hc_cell.gds build/layout/hc_driver.gds spice/hc_array_placement.txt

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout/$*.log 2>&1
	@test build/layout/$*.gds -nt $< || { cat build/layout/$*.log; echo "no layout for $*"; exit 1; }

# own measurement of LU.b and the wide-metal spacing on every drawn block
rules: layout
	$(PYTHON) layout/rules.py $(LAYOUTS)

# the datasheet's curves from the runs' own outputs and the pictures of the drawn blocks
# (committed in doc/plots)
plots: layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) layout/plot.py doc/plots $(LAYOUTS)
	$(PYTHON) -m helm.plots doc/plots

array: spice/hc_array.spice

# the Verilog-A model, compiled for ngspice
model: build/model/helm_current.osdi

build/model/helm_current.osdi: model/helm_current.va
	@mkdir -p build/model
	openvaf $< -o $@ >build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

spice/hc_array.spice: spice/gen_array.py spice/hc_array_placement.txt helm/placement.py
	$(PYTHON) spice/gen_array.py >$@.tmp && mv $@.tmp $@

test: netlists array layout model pytest rules signoff

pytest: model
	$(PYTHON) -m pytest -q tests

signoff: netlists array layout model
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

# the whole circuit and the drawn core at the crossings beyond the locked corners; off CI,
# recorded in doc/crossings.md
JOBS ?= $(shell nproc)
crossings: netlists array layout
	@mkdir -p build/crossings
	signoff sim crossings/helm_current.toml transfer settle -j $(JOBS) | tee build/crossings/whole.txt
	signoff sim crossings/helm_current.toml oppoints --schematic -j $(JOBS) | tee build/crossings/oppoints.txt
	signoff sim crossings/core.toml amp_block omirror_p omirror_n -j $(JOBS) | tee build/crossings/core.txt

# the amplifier's design procedure; prints the tables of doc/amplifier.md
amplifier: netlists
	$(PYTHON) -m helm.gmid --tradeoff --mismatch 30 --checks

# datasheet records, off CI: output compliance and supply at the four corners, and the
# mismatch figures over 300 samples at tt with their mean, sigma and failed samples; results are
# quoted in doc/datasheet.md
compliance: netlists array layout
	@mkdir -p build/records
	signoff sim signoff/helm_current.toml compliance -j $(JOBS) | tee build/records/compliance.txt

# the zero-code output over 300 samples (operating points); DNL and INL over the first
# LINEARITY_SAMPLES, since 300 sweeps take about two hours on 8 cores
LINEARITY_SAMPLES ?= 100
mismatch300: netlists array layout
	@mkdir -p build/records
	signoff sim signoff/helm_current.toml zero --samples 300 -j $(JOBS) | tee build/records/zero300.txt
	signoff sim signoff/helm_current.toml linearity --samples $(LINEARITY_SAMPLES) -j $(JOBS) | tee build/records/mismatch300.txt
	$(PYTHON) -m helm.records build/signoff/helm_current.sim.zero/spec/zero \
	    build/signoff/helm_current.sim.linearity/spec/linearity | tee build/records/mismatch300_summary.txt

# vdd drop across the drawn array: an rc extraction against the capacitance-only one at the four
# corners; recorded in doc/layout.md
array_ir: netlists array layout
	@mkdir -p build/records
	signoff sim layout/array_ir_rc.toml array_ir -j $(JOBS) | tee build/records/array_ir_rc.txt
	signoff sim layout/array_ir_c.toml array_ir -j $(JOBS) | tee build/records/array_ir_c.txt

clean:
	rm -rf build

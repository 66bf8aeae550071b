# obeyspec-refsizer

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech
MAGICRC := $(KIT)/magic/ihp-sg13g2.magicrc
# every cell is laid out but ref_sensor, whose rows are judged on its schematic; a reference
# comes after the array and its resistor row, which it places
CELLS := hbt_array ref_pmu_res ref_pmu ref_sensor_res ref_sensor
LAYOUT_CELLS := hbt_array ref_pmu_res ref_sensor_res ref_pmu
BALANCING_EMITTERS = $(shell sed -n 's/^set balancing_emitters //p' layout/ref_pmu/params.tcl)

.PHONY: all venv generate netlists gds extracted test signoff clean check-kit study-density \
  study-balancing study-robustness rule-lub

all: venv netlists gds signoff

check-kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -d "$(KIT)" || { echo "no ihp-sg13g2 kit under $(PDK_ROOT)"; exit 1; }

# the Python package and its test tools
venv: $(BIN)/obeyspec

$(BIN)/obeyspec: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# regenerate the typed-out views, the device fit and the sizing beside the build, for the
# rebuilt check; size ref also types out the array at the side that it chose
generate: venv
	$(BIN)/obeyspec characterise npn13G2 --ic 1u --temps -40:125:15 \
	  --out build/generated/tests/cases/npn13G2.toml
	$(BIN)/obeyspec size ref --spec specs/pmu.toml --ratio 8 --allow-miss --out build/generated
	$(BIN)/obeyspec size ref --spec specs/sensor.toml --ratio 8 --allow-miss --out build/generated

# xschem netlists, each cell as a subcircuit
netlists: check-kit
	mkdir -p build/netlist "$$HOME/.xschem"
	for cell in $(CELLS); do \
	  XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem \
	  xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set top_is_subckt 1' \
	    -o build/netlist -N $$cell.spice xschem/$$cell/$$cell.sch || exit 1; \
	  test -s build/netlist/$$cell.spice || { echo "xschem wrote no netlist for $$cell"; exit 1; }; \
	  if grep -q 'IS MISSING' build/netlist/$$cell.spice; then \
	    echo "xschem found no symbol for an instance of $$cell"; exit 1; fi; \
	done

# GDS from the Magic scripts; the resistor row cells share one script that reads the
# cell's params.tcl, and a KLayout step adds the EXTBlock that Magic leaves out of rppd.
# The references share another, which places the balancing devices from a KLayout PCell,
# since the kit's GDS holds the npn13G2 of one emitter only.
gds: check-kit
	mkdir -p build/gds
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} layout/ref/npn_cell.py \
	  build/gds/npn13G2_nx$(BALANCING_EMITTERS).gds $(BALANCING_EMITTERS) > build/gds/npn_cell.log 2>&1 \
	  || { echo "no npn13G2 cell, see build/gds/npn_cell.log"; exit 1; }
	for cell in $(LAYOUT_CELLS); do \
	  rm -f build/gds/$$cell.gds build/gds/$$cell.magic.gds; \
	  case $$cell in \
	    *_res) RES_PARAMS=layout/$$cell/params.tcl magic -dnull -noconsole -rcfile $(MAGICRC) \
	        layout/res_row/res_row.tcl > build/gds/$$cell.log 2>&1 </dev/null \
	      && $${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} \
	        layout/res_row/extblock.py build/gds/$$cell.magic.gds build/gds/$$cell.gds \
	        >> build/gds/$$cell.log 2>&1 ;; \
	    ref_*) REF_PARAMS=layout/$$cell/params.tcl magic -dnull -noconsole -rcfile $(MAGICRC) \
	        layout/ref/ref.tcl > build/gds/$$cell.log 2>&1 </dev/null ;; \
	    *) magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell/$$cell.tcl \
	        > build/gds/$$cell.log 2>&1 </dev/null ;; \
	  esac; \
	  test -s build/gds/$$cell.gds || { echo "no GDS for $$cell, see build/gds/$$cell.log"; exit 1; }; \
	done

# LU.b on every part of each N+ area; the resistor rows hold none, and ref_pmu holds them
rule-lub: gds
	for cell in hbt_array ref_pmu; do \
	  $${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} layout/rule_lub.py \
	    build/gds/$$cell.gds $$cell || exit 1; \
	done

# The suite runs as two halves at once, one a core, each with its own temporary folder (in
# one folder of mktemp, outside the repository) and log. A half is a fixed list of test
# files, balanced by their run times. In CI on 2026-12-27 (commit a160ad2) the first half,
# which then held tests/test_size_ref_input.py too, took 1178 s and the second 790 s beside
# the extraction, so that file, about 200 s, moved to the second. Every file not in the first
# half or TESTS_EXTRACTED is in the second. The logs are printed when all have ended, and the
# failure of any part fails.
TESTS_FIRST := tests/test_startup_checks.py tests/test_size_budget.py \
  tests/test_size_ref_spread.py tests/test_bench_repair.py
TESTS_EXTRACTED := tests/test_extracted.py
TESTS_SECOND := $(filter-out $(TESTS_FIRST) $(TESTS_EXTRACTED),$(sort $(wildcard tests/test_*.py)))

# The extraction runs beside the regeneration and the two halves, since Magic uses one core for
# about six minutes, and the tests of the extracted netlist follow it at once.
test: venv netlists gds
	rm -rf build/pytest && mkdir -p build/pytest
	temp=$$(mktemp -d); \
	{ ( $(EXTRACT) ) > build/pytest/extracted.log 2>&1 \
	  || { echo "make extracted failed" >> build/pytest/extracted.log; exit 1; }; \
	  $(BIN)/pytest --basetemp=$$temp/third $(TESTS_EXTRACTED) > build/pytest/third.log 2>&1; } & \
	third=$$!; \
	if ! $(MAKE) --no-print-directory generate; then kill $$third; exit 1; fi; \
	$(BIN)/pytest --basetemp=$$temp/first $(TESTS_FIRST) > build/pytest/first.log 2>&1 & \
	first=$$!; \
	$(BIN)/pytest --basetemp=$$temp/second $(TESTS_SECOND) > build/pytest/second.log 2>&1; \
	second=$$?; \
	wait $$first; first=$$?; \
	wait $$third; third=$$?; \
	cat build/pytest/first.log build/pytest/second.log build/pytest/extracted.log; \
	test -f build/pytest/third.log && cat build/pytest/third.log; \
	echo "first half exit $$first, second half exit $$second," \
	  "extraction and its tests exit $$third"; \
	test $$first -eq 0 && test $$second -eq 0 && test $$third -eq 0

# signoff's rc extraction of the reference, reduced for the benches: every wiring resistor
# below EXTRACT_OHMS shorted, and the couplings of two nets lumped to vss at both ends where
# they add up to less than EXTRACT_FARADS, the thresholds that the README's extraction study chose
EXTRACT_OHMS := 10
EXTRACT_FARADS := 0.1f
EXTRACT := mkdir -p build/extracted \
  && signoff extract signoff/ref_pmu_rc.toml ref_pmu \
  && $(BIN)/python -m obeyspec.reduce ref_pmu build/extracted/ref_pmu.spice \
    build/netlist/ref_pmu.spice build/extracted/ref_pmu_reduced.spice \
    $(EXTRACT_OHMS) $(EXTRACT_FARADS)
extracted: venv netlists gds
	$(EXTRACT)

signoff: netlists gds generate extracted
	signoff run signoff/ref_pmu.toml

# a study, not a check: dVbe error of the array against the current per device
# at one HBT corner (HBT_CORNER=hbt_typ, hbt_wcs or hbt_bcs)
HBT_CORNER ?= hbt_typ
study-density: netlists
	mkdir -p build/study
	{ echo '* dvbe_density with $(HBT_CORNER), put together by make study-density'; \
	  echo '.lib $(KIT)/ngspice/models/cornerHBT.lib $(HBT_CORNER)'; \
	  echo '.include $(CURDIR)/build/netlist/hbt_array.spice'; \
	  tail -n +2 benches/hbt_array/dvbe_density.sp; } > build/study/dvbe_density.cir
	cd build/study && ngspice -b dvbe_density.cir > dvbe_density.log 2>&1 \
	  || { echo "ngspice failed, see build/study/dvbe_density.log"; exit 1; }
	grep '^density:' build/study/dvbe_density.log

# a study, not a check: the box TC of each reference on its schematic at every corner with no
# balancing devices, the drawn count and the count that balances Q2's extra devices in full
study-balancing: venv netlists
	$(BIN)/obeyspec balancing ref_pmu ref_sensor --out doc/leakage_balancing.md

# a study, not a check: op, tc, psrr, line, noise and loop at every corner and both ends of the
# temperature and supply ranges, on the schematics of twelve specifications sized by size ref
# and on ref_pmu's extracted netlist, one design a core; doc/robustness.md is its table
STUDY_JOBS ?= 2
study-robustness: venv netlists gds extracted
	$(BIN)/python -m obeyspec.robustness build/study/robustness --jobs $(STUDY_JOBS)
	cp build/study/robustness/table.md doc/robustness.md

# PNG pictures of every schematic and layout for the documents, at most 300 kB each, and
# vref(T) of each reference on its schematic at every corner beside the core model's
PICTURE_PYTHON ?= $(PYTHON_EXE)
PICTURE := $(PICTURE_PYTHON) layout/picture.py
SCHEMATICS := $(wildcard xschem/*/*.sch)
PICTURES := $(foreach sch,$(SCHEMATICS),doc/pictures/$(basename $(notdir $(sch)))_schematic.png) \
  $(LAYOUT_CELLS:%=doc/pictures/%_layout.png)

# the startup bench's figures of the last signoff sim runs of both cells on their schematics, as
# the fixture that the tests hold the start-up estimate to, and the README's table of the two
STARTUP_RUN ?= the last signoff sim runs on both schematics
# signoff sim signoff/ref_pmu.toml startup --schematic, since signoff run benches pmu after extraction
PMU_SIM := build/signoff/ref_pmu.sim.startup
SENSOR_SIM := build/signoff/ref_sensor.sim.op+tc+psrr+startup+line+noise+loop+startup_sweep
.PHONY: startup-bench startup-table
startup-bench: venv
	$(BIN)/python -m obeyspec.startup_table bench tests/cases/startup_bench.toml \
	  "$(STARTUP_RUN)" ref_pmu=$(PMU_SIM)/spec/startup \
	  ref_sensor=$(SENSOR_SIM)/spec/startup

startup-table: venv
	$(BIN)/python -m obeyspec.startup_table table tests/cases/startup_bench.toml \
	  ref_pmu=design/ref_pmu.toml ref_sensor=design/ref_sensor.toml

.PHONY: pictures
pictures: check-kit venv netlists gds
	@test -n "$(PICTURE_PYTHON)" || { echo "set PYTHON_EXE to a Python with the klayout module"; exit 1; }
	mkdir -p build/pictures doc/pictures "$$HOME/.xschem"
	for sch in $(SCHEMATICS); do \
	  cell=$$(basename $$sch .sch); \
	  $(PICTURE) schematic $$sch doc/pictures/$${cell}_schematic.png --rcfile xschem/xschemrc \
	    --library xschem --svg build/pictures/$${cell}_schematic.svg || exit 1; \
	done
	for cell in $(LAYOUT_CELLS); do \
	  $(PICTURE) layout build/gds/$$cell.gds doc/pictures/$${cell}_layout.png || exit 1; \
	done
	for cell in ref_pmu ref_sensor; do \
	  $(BIN)/obeyspec curves $$cell --out doc/pictures/$${cell}_vref.png || exit 1; \
	done
	$(PICTURE) check $(PICTURES) doc/pictures/ref_pmu_vref.png doc/pictures/ref_sensor_vref.png

clean:
	rm -rf build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS := bias preamp feedback holder disc
BENCHES := noise tot_sweep psrr ripple threshold power stability startup channel model counter_tb counter_flow waveforms
CORNERS := tt ss_cold ss_hot ff_hot
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BLOCKS := block_bias block_disc

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

NETLISTS := $(CELLS:%=build/netlists/%.spice)

LAYOUTS := feedback holder preamp
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: setup netlists rtl layout sim run flow counter_tb linearity test check margins crossings pictures datasheet nodeset clean

APT_PACKAGES := tcl tcllib rsync
TOOLS := ngspice xschem iverilog magic klayout signoff

setup:
	@missing=""; for package in $(APT_PACKAGES); do dpkg -s $$package > /dev/null 2>&1 || missing="$$missing $$package"; done; \
	if [ -n "$$missing" ]; then apt-get update -q && apt-get install -y -q $$missing; fi
	@for tool in $(TOOLS); do command -v $$tool > /dev/null || { echo "setup: $$tool is not on PATH"; exit 1; }; done
	@mkdir -p $(HOME)/.xschem

netlists: setup $(NETLISTS)

rtl: setup build/rtl/tot_counter

build/rtl/tot_counter: rtl/tot_counter_cosim.sv rtl/tot_counter.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/netlists/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(CURDIR)/$(@D) -N $(@F) $(CURDIR)/$< > $(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

layout: setup $(foreach cell,$(LAYOUTS),$(if $(wildcard layout/$(cell).tcl),build/layout/$(cell).gds))

# each script writes CELL.mag and the final CELL.gds into build/layout
build/layout/%.gds: layout/%.tcl layout/labels.tcl $(wildcard layout/*.py)
	@mkdir -p $(@D)
	cd $(@D) && $(MAGIC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 || { cat $*.log; exit 1; }
	@test -s $@ || { cat $(@D)/$*.log; echo "$@ was not written"; exit 1; }

sim: netlists rtl layout
	@case " $(BENCHES) $(BLOCKS) " in *" $(BENCH) "*) ;; *) echo "unknown bench '$(BENCH)'; one of: $(BENCHES) $(BLOCKS)"; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)'; one of: $(CORNERS)"; exit 2;; esac
	signoff sim signoff/channel.toml $(BENCH) --corner $(CORNER)


# schematic-only runs outside CI; their figures are recorded in doc/crossings.rst
DESIGN := design/channel.toml
CROSSINGS := ss_cold_high ff_hot_low ff_cold ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES := margins psrr block_bias block_holder block_disc
comma := ,
space := $(empty) $(empty)

margins: netlists
	@mkdir -p build/design
	signoff sim $(DESIGN) margins --schematic --corner $(subst $(space),$(comma),$(CORNERS)) | tee build/design/margins.log

crossings: netlists
	@mkdir -p build/design
	for bench in $(CROSSING_BENCHES) ; do \
	  signoff sim $(DESIGN) $$bench --schematic --corner $(subst $(space),$(comma),$(CROSSINGS)) | tee build/design/crossings_$$bench.log ; \
	done

# the channel core's starting guesses, from the ss_cold operating point of the drawn core; rerun
# after a circuit or layout change
NODESET_RUN := build/signoff/channel.sim.operating_point/spec/operating_point

nodeset: netlists layout
	signoff sim signoff/channel.toml operating_point --corner ss_cold
	tclsh scripts/nodeset.tcl $(NODESET_RUN)/ss_cold/operating_point.txt > build/nodeset.spice
	mv build/nodeset.spice spice/nodeset.spice

pictures: layout
	for cell in $(LAYOUTS) ; do $$PYTHON_EXE layout/picture.py build/layout/$$cell.gds doc/layout_$$cell.png || exit 1 ; done

# the datasheet's plots doc/datasheet_*.png, committed: gnuplot runs doc/plots/*.gp on the tables in
# build/datasheet, from runs at tt (noise at every corner) and the model's record
DATASHEET := build/datasheet
PLOT_PACKAGES := gnuplot-nox
PLOTS := tot enc waveforms psrr
DATASHEET_RUNS := noise:$(subst $(space),$(comma),$(CORNERS)) tot_sweep:tt waveforms:tt psrr:tt

# one ngspice a run, the runs side by side. signoff sim exits 1 on an unmet row (psrr at tt), so
# scripts/datasheet.tcl checks the tables instead
datasheet: netlists layout linearity
	@command -v gnuplot > /dev/null || { apt-get update -q && apt-get install -y -q $(PLOT_PACKAGES); }
	rm -rf $(DATASHEET)
	@mkdir -p $(DATASHEET)
	@for run in $(DATASHEET_RUNS); do \
	  bench=$${run%%:*}; \
	  echo "signoff sim signoff/channel.toml $$bench --corner $${run#*:} -j 1 --out $(DATASHEET)/$$bench"; \
	  signoff sim signoff/channel.toml $$bench --corner $${run#*:} -j 1 --out $(DATASHEET)/$$bench > $(DATASHEET)/$$bench.log 2>&1 & \
	done; wait
	@for run in $(DATASHEET_RUNS); do cat $(DATASHEET)/$${run%%:*}.log; done
	tclsh scripts/datasheet.tcl $(DATASHEET) build/linearity/record.txt
	for plot in $(PLOTS); do gnuplot -e "tables = '$(DATASHEET)'" doc/plots/$$plot.gp || exit 1; done

run: netlists rtl layout
	signoff sim signoff/channel.toml channel --corner tt

flow: setup
	bash flow/run.sh

counter_tb: setup
	tclsh tb/run_counter_tb.tcl

# the model's full ToT record at tt, recorded in the datasheet
linearity: setup
	tclsh model/linearity.tcl

test: setup
	tclsh tests/run.tcl

check: netlists rtl layout test
	@status=0; for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  signoff run $$config > $$log 2>&1; code=$$?; cat $$log; [ $$code = 0 ] || status=1; \
	done; exit $$status

clean:
	rm -rf build

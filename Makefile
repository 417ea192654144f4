# crispvector flows; every simulation goes through signoff
CONFIG := signoff/crispvector.toml
REVIEW := signoff/review.toml
DRAWN := signoff/core.toml
BENCH ?= vm
CORNER ?= tt
REVIEW_BENCHES := cbbuf_op cbbuf_flip cbbuf_ac dac_law dac_loop dac_startup front_sp bias_off
CORNERS := tt slow_cold slow_hot fast_cold fast_hot
SWEEP := build/sweep/tt
CROSSED := signoff/crossed.toml
CROSSED_BENCHES := vce cbbuf_flip cbbuf_ac dac_law cbbuf_op front_sp
CROSSED_CORNERS := ss_bcs_cold ff_wcs_hot ff_hot_low ss_cold_high tt_wcs tt_bcs
DATASHEET := build/datasheet
JOBS ?= $(shell nproc)
# p1db is the longest run by far, so it is listed first and starts at once under make -j
DATASHEET_RUNS := p1db.tt idd.tt $(foreach corner,$(CORNERS),model.$(corner) vm.$(corner) noise.$(corner)) agree.tt

# the python packages live in a virtual environment under build, made by the first target that needs them
# debian's python refuses pip outside one, and its venv module needs python3-venv for ensurepip
VENV := build/venv
PYTHON_PACKAGES := scikit-rf numpy matplotlib pytest
export VIRTUAL_ENV := $(abspath $(VENV))
export PATH := $(VIRTUAL_ENV)/bin:$(PATH)

.PHONY: check test venv layout picture signoff bench review-bench tables sweep records review-runs corners compression crossed datasheet datasheet-runs flow logic-picture clean

# the test command of the project: measurement tests, then the three configurations of ci whole
check: test signoff

venv: $(VENV)/installed

$(VENV)/installed:
	python3 -m venv --clear $(VENV) || { apt-get update && apt-get install -y python3-venv && python3 -m venv --clear $(VENV); }
	python3 -m pip install --quiet --disable-pip-version-check $(PYTHON_PACKAGES)
	touch $@

# pytest exits 5 when it collects nothing, which fails the target like any other error
test: venv
	python3 -m pytest -q tests

# the drawn blocks, one gds a cell under build/gds, which every simulation of the whole core extracts
# the kit's pcell library writes its preprocessed modules into the temporary folder under fixed names and deletes
# them, so two layouts built at once (the planted faults) each get a folder of their own
layout:
	scratch=$$(mktemp -d) && TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
		klayout -zz -r layout/core.py; status=$$?; rm -rf $$scratch; exit $$status

# the committed picture of the core, doc/core_layout.png, from the gds of make layout
picture: layout
	scratch=$$(mktemp -d) && TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
		klayout -zz -r layout/picture.py; status=$$?; rm -rf $$scratch; exit $$status

# the pending list is printed first, so every unmet row and unbuilt part shows in the log
signoff: venv layout
	cat signoff/pending
	signoff run $(CONFIG)
	signoff run $(REVIEW)
	signoff run $(DRAWN)

# one bench at one corner while designing, nominal sample only
bench: venv layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

review-bench: venv layout
	signoff sim $(REVIEW) $(BENCH) --corner $(CORNER)

# code tables picked by the model at typical, with the rom and the testbench files written from them
# signoff sim exits 1 where the model misses a row (op1db_model), and the tables are picked all the same; a run that
# failed leaves no model.json, which the generator refuses
tables: venv layout
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/tables || [ $$? -eq 1 ]
	python3 -m crispvector.tables --model build/tables/spec/model/tt/model.json

# all 256 states of the whole circuit swept at typical, and the tables the transistors alone would pick,
# under build/sweep for comparison with the model's
sweep: venv layout
	signoff sim $(CONFIG) sweep --corner tt --samples 0
	rm -rf $(SWEEP) && mkdir -p $(dir $(SWEEP))
	cp -r build/signoff/crispvector.sim.sweep/spec/sweep/tt/sp $(SWEEP)
	python3 -m crispvector.tables $(SWEEP) --out build/sweep/tables --rom build/sweep/tables/crispvector_rom.sv

# records too long for ci: the model at every corner (the tables' figures and the compression curves of the top
# table in each model.json) and the noise of the three tables across their sub-bands at tt, failures recorded
records: venv layout
	rm -rf build/records && mkdir -p build/records
	touch build/records/failures.txt
	$(MAKE) -j2 $(addprefix record-model-,$(CORNERS)) record-noise
	grep -h "^model\|^noise_band" build/records/*.log
	cat build/records/failures.txt
	test ! -s build/records/failures.txt

# a missed row is listed as it was printed, any other failure by its exit status
record-model-%:
	signoff sim $(CONFIG) model --corner $* --samples 0 --out build/records/model.$* > build/records/model.$*.log 2>&1 \
		|| { grep "^row" build/records/model.$*.log | grep -v ", met" | grep . \
		|| echo "model exited with an error at $*, see build/records/model.$*.log"; } >> build/records/failures.txt

record-noise:
	signoff sim $(CONFIG) noise_band --corner tt --samples 0 --out build/records/noise_band > build/records/noise_band.log 2>&1 \
		|| echo "noise_band exited with an error at tt, see build/records/noise_band.log" >> build/records/failures.txt

# the review decks at typical, each log kept under build/review
review-runs: venv layout
	mkdir -p build/review
	for bench in $(REVIEW_BENCHES); do \
		signoff sim $(REVIEW) $$bench --corner tt > build/review/$$bench.tt.log 2>&1 \
			|| echo "$$bench failed at tt" >> build/review/failures.txt; \
	done
	cat build/review/*.tt.log

# every bench of the main configuration at every corner, failures recorded under build/corners
corners: venv layout
	mkdir -p build/corners
	rm -f build/corners/failures.txt
	for corner in $(CORNERS); do \
		for bench in vm zin stab p1db func vce noise; do \
			signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 > build/corners/$$bench.$$corner.log 2>&1 \
				|| echo "$$bench failed at $$corner" >> build/corners/failures.txt; \
		done; \
	done
	grep -h "^row" build/corners/*.log | sort > build/corners/rows.txt
	cat build/corners/rows.txt

# compression of the vgas and adder alone at every corner, beside p1db's whole-circuit figure
compression: venv layout
	mkdir -p build/compression
	rm -f build/compression/failures.txt
	for corner in $(CORNERS); do \
		signoff sim $(REVIEW) vga_p1db --corner $$corner > build/compression/vga_p1db.$$corner.log 2>&1 \
			|| echo "vga_p1db failed at $$corner" >> build/compression/failures.txt; \
	done
	grep -h "^vga_p1db" build/compression/*.log

# the shortest bench of each block at the crossed corners, outside make check
# two benches run at once, each walking the corners in turn, because a second run of the same bench would empty
# the first one's folder under build/signoff
crossed: venv layout
	rm -rf build/crossed && mkdir -p build/crossed
	touch build/crossed/failures.txt
	$(MAKE) -j2 $(addprefix crossed-,$(CROSSED_BENCHES))
	cat build/crossed/times.txt
	cat build/crossed/failures.txt
	grep -h "^row" build/crossed/*.log
	test ! -s build/crossed/failures.txt

crossed-%:
	for corner in $(CROSSED_CORNERS); do \
		log=build/crossed/$*.$$corner.log; \
		start=$$(date +%s); \
		signoff sim $(CROSSED) $* --corner $$corner > $$log 2>&1; \
		status=$$?; \
		echo "$* $$corner $$(( $$(date +%s) - start )) s" >> build/crossed/times.txt; \
		grep "^row" $$log | grep -v ", met" | sed "s/^/$* /" >> build/crossed/failures.txt; \
		[ $$status -eq 0 ] || echo "$* exited $$status at $$corner, see $$log" >> build/crossed/failures.txt; \
	done

# doc/datasheet.rst and its plots from the runs below, which make datasheet repeats every time, one run a core
datasheet: venv layout
	$(MAKE) -j$(JOBS) datasheet-runs
	python3 -m crispvector.datasheet $(DATASHEET)

datasheet-runs: $(addprefix $(DATASHEET)/,$(addsuffix .log,$(DATASHEET_RUNS)))

# one run a bench and corner, each in its own folder, so that parallel runs never share one
# the log starts with the command and commit and ends with the run time and exit status, which the generator reads
# signoff sim exits 1 where a binding row is missed, so the generator, not make, judges a run that exits 1
$(DATASHEET)/%.log: venv layout
	mkdir -p $(DATASHEET)
	@command="signoff sim $(CONFIG) $(basename $*) --corner $(subst .,,$(suffix $*)) --samples 0 -j 1 --out $(DATASHEET)/$*"; \
	echo "$$command"; \
	python3 -m crispvector.datasheet stamp "$$command" > $@ || exit 1; \
	start=$$(date +%s); \
	$$command >> $@ 2>&1; \
	status=$$?; \
	echo "seconds: $$(( $$(date +%s) - start ))" >> $@; \
	echo "status: $$status" >> $@; \
	[ $$status -le 1 ] || { tail -n 20 $@; echo "$* failed, see $@" >&2; exit 1; }

# the control logic through the stock openroad flow to a routed block, timed at the slow and fast corners
flow:
	NUM_CORES=2 flow/run.sh build/flow

# the committed picture of the routed control logic, doc/logic_layout.png, from the flow's routing view
logic-picture: flow
	python3 flow/picture.py build/flow/reports/ihp-sg13g2/crispvector_ctrl/base/final_routing.webp.png doc/logic_layout.png

clean:
	rm -rf build

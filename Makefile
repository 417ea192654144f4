# crispvector flows; every simulation goes through signoff
CONFIG := signoff/crispvector.toml
REVIEW := signoff/review.toml
DRAWN := signoff/core.toml
BENCH ?= vm
CORNER ?= tt
REVIEW_BENCHES := cbbuf_op cbbuf_flip cbbuf_ac dac_law dac_loop dac_startup front_sp
CORNERS := tt slow_cold slow_hot fast_cold fast_hot
SWEEP := build/sweep/tt

.PHONY: check test layout signoff bench review-bench tables review-runs corners clean

# the test command of the project: measurement tests, then every configuration whole
check: test signoff

test:
	python3 -m pytest -q tests

# the drawn blocks, one gds a cell under build/gds
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

# the pending list is printed first, so every unmet row and unbuilt part shows in the log
signoff: layout
	cat signoff/pending
	signoff run $(CONFIG)
	signoff run $(REVIEW)
	signoff run $(DRAWN)

# one bench at one corner while designing, nominal sample only
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

review-bench:
	signoff sim $(REVIEW) $(BENCH) --corner $(CORNER)

# code tables from the whole circuit swept at typical; the vm post script needs the old
# table and may fail on a first sweep, so only the 256 written files are trusted here
tables:
	-signoff sim $(CONFIG) vm --corner tt --samples 0
	rm -rf $(SWEEP) && mkdir -p $(dir $(SWEEP))
	cp -r build/signoff/crispvector.sim.vm/spec/vm/tt/sp $(SWEEP)
	python3 -m crispvector.tables $(SWEEP)

# the review decks at typical, each log kept under build/review
review-runs:
	mkdir -p build/review
	for bench in $(REVIEW_BENCHES); do \
		signoff sim $(REVIEW) $$bench --corner tt > build/review/$$bench.tt.log 2>&1 \
			|| echo "$$bench failed at tt" >> build/review/failures.txt; \
	done
	cat build/review/*.tt.log

# every bench of the main configuration at every corner, failures recorded under build/corners
corners:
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

clean:
	rm -rf build

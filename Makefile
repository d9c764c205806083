PYTHON ?= python3
CONFIG := signoff/errant.toml
# every sign-off configuration in signoff/, leaving out the files that they include
CONFIGS := $(filter-out %.limits.toml %.project.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

WIRE_SINGLE_BENCHES ?= ring ring_margin ring_start duty pump divider forcing model loop
WIRE_SINGLE_JOBS ?= 2

.PHONY: wire-single test check loop full-loop seed-check lock-losses ring bench plots clean crossings pump-mismatch supply-step duty-200

# unit tests of the measurement code, then the whole sign-off
check: test
	set -e; for config in $(CONFIGS); do signoff run $$config; done

test:
	$(PYTHON) -m pytest -q

# the loop bench at one corner as CI runs it: ring fit, seed ranking, gain runs, then the settling run and the
# free runs with the transistor cycles side by side
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# the specification's closed loop itself: the whole loop on transistors at the loop bench's worst seed, from the
# free-run preset with the 400 ps step, until it has settled past the model's settling time (at most 250
# reference cycles, about 25 CPU seconds a cycle at tt), outside CI. signoff sim exits non-zero for the rows
# that this run leaves unmeasured, so the target passes on the printed lock error of a settled run instead
full-loop:
	-ERRANT_WHOLE_LOOP=1 signoff sim $(CONFIG) loop --corner $(CORNER) --out build/full-loop/$(CORNER)
	grep -E '^whole_lock_error_ps = ' build/full-loop/$(CORNER)/spec/loop/$(CORNER)/command.log

# the seed ranking against gain runs at all 30 seeds, at one corner, outside CI (about 50 CPU minutes). It
# passes on the printed check, as full-loop does
seed-check:
	-ERRANT_SEED_CHECK=1 signoff sim $(CONFIG) loop --corner $(CORNER) --out build/seed-check/$(CORNER)
	grep -E '^check_worst_short_rank = ' build/seed-check/$(CORNER)/spec/loop/$(CORNER)/command.log

ring:
	signoff sim $(CONFIG) ring --corner $(CORNER)

# output duty over 200 mismatch seeds at tt, ss and ff, the corners side by side (six processes), for the
# recorded sigma and worst case, outside CI. Every corner runs even when one fails, and the target then fails
duty-200:
	mkdir -p build/duty-200
	for corner in tt ss ff; do \
		( ERRANT_DUTY_SEEDS=200 signoff sim $(CONFIG) duty --corner $$corner --out build/duty-200/$$corner \
		> build/duty-200/$$corner.txt 2>&1 || echo "duty-200 failed at $$corner" >> build/duty-200/$$corner.txt ) & \
	done; wait
	grep -h "^duty\|^seeds\|^cpu_s\|failed" build/duty-200/*.txt build/duty-200/*/spec/duty/*/command.log
	! grep -q "duty-200 failed" build/duty-200/*.txt

# any bench at any corner: make bench BENCH=ring CORNER=ss
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# datasheet plots from the tt ring and loop benches of the last signoff run (make check)
plots:
	$(PYTHON) sim/plots.py build/signoff/errant/spec/ring/tt/ring_table.json \
		build/signoff/errant/spec/loop/tt/loop.json doc

# pump currents over 30 mismatch seeds and the static offset, at one corner
pump-mismatch:
	signoff sim $(CONFIG) pump --corner $(CORNER)

# each block's shortest bench once at the crossings of the specification's ranges, outside CI, the four crossings
# side by side and the benches of one crossing one after the other
CROSSING_BENCHES ?= forcing divider ring ring_start pump duty
crossing_slow_cold := --corner ss --at temp=-40 --at vdd=0.665
crossing_fast_hot := --corner ff --at temp=125 --at vdd=0.665
crossing_slow_passives := --corner ss --at rscale=0.85 --at cscale=0.85
crossing_fast_passives := --corner ff --at rscale=1.15 --at cscale=1.15

crossings:
	mkdir -p build/crossings
	$(foreach crossing,slow_cold fast_hot slow_passives fast_passives,\
		( $(foreach bench,$(CROSSING_BENCHES),signoff sim $(CONFIG) $(bench) $(crossing_$(crossing)) \
		--out build/crossings/$(bench)_$(crossing) > build/crossings/$(bench)_$(crossing).txt 2>&1;) ) &) wait
	grep -hv "^Not a sign-off" build/crossings/*.txt | tee build/crossings/summary.log

# the model bench with a cold start held 20 us past lock at N = 19, counting the falls of LOCK (DR-5)
lock-losses:
	ERRANT_LOCK_LOSSES=1 signoff sim $(CONFIG) model --corner $(CORNER) --out build/lock-losses/$(CORNER)

# 10 mV VDD step at N = 19 in the model and on the settling run, outside CI. signoff sim exits non-zero for
# the rows that these runs leave unmeasured, so the target passes on the two printed peaks instead
supply-step:
	-ERRANT_SUPPLY_STEP=1 signoff sim $(CONFIG) model --corner $(CORNER) --out build/supply-step/model_$(CORNER)
	-ERRANT_SUPPLY_STEP=1 signoff sim $(CONFIG) loop --corner $(CORNER) --out build/supply-step/loop_$(CORNER)
	test $$(cat build/supply-step/*_$(CORNER)/spec/*/$(CORNER)/command.log | grep -cE '^supply_step_(peak|error)_ps = ') -eq 2


# every bench at every corner, its rows' supply, temperature and passive points too, at the single wire load of
# 0.15 fF, for the wire-load report, outside CI. WIRE_SINGLE_JOBS runs at a time; a run that fails is listed,
# not stopped on
wire-single:
	rm -rf build/wire-single && mkdir -p build/wire-single
	for corner in tt ss ff; do for bench in $(WIRE_SINGLE_BENCHES); do echo $$bench $$corner; done; done \
		| xargs -P $(WIRE_SINGLE_JOBS) -n 2 sh -c 'signoff sim $(CONFIG) $$0 --corner $$1 --at cwire=1.5e-16 \
		--out build/wire-single/$$0_$$1 > build/wire-single/$$0_$$1.txt 2>&1 || echo "non-zero exit (a missed or unmeasured row, or a failed run): $$0 at $$1"' \
		| tee build/wire-single/failed.log
	$(PYTHON) sim/wire_table.py collect signoff/errant.limits.toml,signoff/errant.project.toml \
		doc/wire_load/figures_0p15.csv "make wire-single of commit $$(git rev-parse --short HEAD)" build/wire-single/*/

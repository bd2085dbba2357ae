# coordsize -- the stage from its sizing to signed-off cells.
#   make stage    the main job (tclsh designs/stage.tcl): builds what exists
#   make test     the README's test command: views, check, comparator tests,
#                 the bias check, signoff run, then the pending list
# J: the ngspice runs started at once, by every target that runs ngspice
# (make check too).
SHELL := /bin/bash
TCLSH ?= tclsh
J ?= 2

.PHONY: stage check views cells redraw resize-bias update-views check-comparator check-comparator-extracted \
        check-headroom check-predictions check-bias check-bias-predictions check-bias-extracted check-restart-extracted \
        check-enable-mc check-enable-mc-schematic enable-mc-corners comparator-corners comparator-corners-extracted bench-char plot-char signoff test lock clean pending

stage views:
	$(TCLSH) designs/stage.tcl -j $(J)

# the views without the gm/ID tables (build/char stays as it is): what a
# fault's build needs (design review R9: fault builds never rebuild the tables)
cells:
	$(TCLSH) designs/stage.tcl -char no

# the views drawn again from the sizings in build/size: no sizing run, no
# tables (the build of a fault that changes only what is drawn); build/size
# then holds the two sizings and constgm.json, and comparator.json (cs::size
# comparator's predictions) is gone until `make views`
redraw:
	$(TCLSH) designs/stage.tcl -sizing build/size/comparator.size -bias build/size/bias.size \
	    -constgm build/size/constgm.json -char no

# the bias sized again (cs::size constgm) and the views drawn, the
# comparator from build/size (the build of a fault in the bias's sizing);
# comparator.json is gone until `make views`, as with redraw
resize-bias:
	$(TCLSH) designs/stage.tcl -sizing build/size/comparator.size -char no

check:
	$(TCLSH) tests/all.tcl -j $(J)

# copy the generated views over the committed ones ([[rebuilt]] holds them equal)
update-views: views
	mkdir -p xschem
	cp build/xschem/*.sch build/xschem/*.sym xschem/

# the comparator's sizing, written by cs::size comparator (make views)
CMP_SIZE := build/size/comparator.size

# polarity, delay, freeze and enable of the comparator on xschem's netlist
# (VBN from the ideal reference at the bias's current)
check-comparator:
	$(TCLSH) checks/comparator_test.tcl -netlist build/netlist/comparator.spice -sizing $(CMP_SIZE) \
	    -outdir build/bench/comparator_schematic -j $(J)

# the same on the netlist that signoff extracts from the layout, with VBN
# from the bias cell's extracted netlist at the corner's own current, at
# each corner:temp:resistors of EXTRACTED_CORNERS: tt 27 C, the coldest
# and hottest worst corners of `make comparator-corners-extracted` for the
# delay (fs -40 C, ss 125 C resistors high: the run of 2026-12-21; ss -40 C
# was the coldest worst before the pairs were drawn at the widths they are
# looked up at), the worst for the enable (sf -40 C) and fs 125 C, where
# the lvt output PMOS leaks most against the sink (docs/comparator.md); a
# ramp delay above cmp_delay_max_ns (1.3 ns, the
# conditions table) fails. At each point also the enable check
# (checks/comparator_enable.tcl: ready within 10 % of the settled delay when
# the crossing comes enable_lead_ns after EN rises; another comparator's EN
# edge on the same VBN moves the delay by at most 2 %).
EXTRACTED_CORNERS ?= tt:27:nom fs:-40:nom ss:125:high sf:-40:nom fs:125:nom
check-comparator-extracted:
	signoff extract signoff/stage.toml comparator
	signoff extract signoff/stage.toml bias
	@rc=0; for c in $(EXTRACTED_CORNERS); do \
	  IFS=: read p t r <<< "$$c"; \
	  $(TCLSH) checks/comparator_test.tcl -netlist build/extracted/comparator.spice -bias build/extracted/bias.spice \
	    -sizing $(CMP_SIZE) -corner $$p -temp $$t -res $$r -delay_max budget \
	    -outdir build/bench/comparator_extracted_$${p}_$${t}_$$r -j $(J) || rc=1; \
	  $(TCLSH) checks/comparator_enable.tcl -netlist build/extracted/comparator.spice -bias build/extracted/bias.spice \
	    -corner $$p -temp $$t -res $$r -outdir build/bench/enable_extracted_$${p}_$${t}_$$r -j $(J) || rc=1; \
	done; exit $$rc

# the comparator's enable from its off state on mismatch samples
# (checks/comparator_enable_mc.tcl: with INP held at 0 V, far under INN =
# VREF 0.74 V, OUT must not rise after EN does) on signoff's extracted
# comparator and bias at each corner:temp:resistors of MC_CORNERS, the
# seeds MC_SEEDS, modes dc (the enable from the DC state with EN low) and
# half (after half a period off, from a decision): fs -40 C, where the
# comparator without its presets rose (docs/comparator.md, Held while EN is
# low), and tt 27 C
MC_CORNERS ?= fs:-40:nom tt:27:nom
MC_SEEDS ?= 1 2 3 4 5 6 7 8
check-enable-mc:
	signoff extract signoff/stage.toml comparator
	signoff extract signoff/stage.toml bias
	@rc=0; for c in $(MC_CORNERS); do \
	  IFS=: read p t r <<< "$$c"; \
	  $(TCLSH) checks/comparator_enable_mc.tcl -netlist build/extracted/comparator.spice -bias build/extracted/bias.spice \
	    -corner $$p -temp $$t -res $$r -seeds "$(MC_SEEDS)" -modes "dc half" \
	    -outdir build/bench/enable_mc_extracted_$${p}_$${t}_$$r -j $(J) || rc=1; \
	done; exit $$rc

# the same on xschem's netlists at fs -40 C, dc mode, the seeds
# MC_SCHEMATIC_SEEDS: the command of the [[fault]] no_preset
# (signoff/stage.toml), which draws stages 1 to 3 without their presets;
# on that netlist these seeds rise (docs/comparator.md, Held while EN is low)
MC_SCHEMATIC_SEEDS ?= 1 2 3
check-enable-mc-schematic:
	$(TCLSH) checks/comparator_enable_mc.tcl -netlist build/netlist/comparator.spice -bias build/netlist/bias.spice \
	  -corner fs -temp -40 -seeds "$(MC_SCHEMATIC_SEEDS)" -modes dc \
	  -outdir build/bench/enable_mc_schematic_fs_-40 -j $(J)

# a characterisation run, not part of `make test`: the same check on
# signoff's extracted netlists with the characterisation's samples (seeds
# 1 to 40): dc and half mode at fs -40 C and tt 27 C, and the idle mode
# (EN low for 100 us) at fs -40 C; printouts in
# build/bench/enable_mc_corners/*.txt (docs/comparator.md quotes them)
enable-mc-corners:
	signoff extract signoff/stage.toml comparator
	signoff extract signoff/stage.toml bias
	mkdir -p build/bench/enable_mc_corners
	for c in fs:-40:dc_half tt:27:dc_half fs:-40:idle; do \
	  IFS=: read p t m <<< "$$c"; \
	  $(TCLSH) checks/comparator_enable_mc.tcl -netlist build/extracted/comparator.spice -bias build/extracted/bias.spice \
	    -corner $$p -temp $$t -modes "$${m/_/ }" -outdir build/bench/enable_mc_corners/$${p}_$${t}_$$m -j $(J) \
	    > build/bench/enable_mc_corners/$${p}_$${t}_$$m.txt 2>&1; \
	  echo "$$p $$t $$m: $$(tail -1 build/bench/enable_mc_corners/$${p}_$${t}_$$m.txt)"; \
	done

# the restart check (checks/comparator_restart.tcl: stops of 50 and 500 ns
# at 0.1 to 0.95 t_d after the crossing, each restart_err_pct within the
# specification's restart_shift) on signoff's extracted comparator with
# VBN from signoff's extracted bias, at each corner:temp:resistors of
# EXTRACTED_CORNERS; T from build/size/constgm.json (make views). VREF
# 0.9 V only: VREF is the stage's threshold leg, the typical 0.9 V until
# cs::size relaxosc sets each corner's. Not a target of `make test`: the
# suite's restart-extracted cases (tests/comparator_restart.test) run the
# check at tt 27 C, ss -40 C, ss_125_rclow and fs -40 C.
check-restart-extracted:
	signoff extract signoff/stage.toml comparator
	signoff extract signoff/stage.toml bias
	@rc=0; for c in $(EXTRACTED_CORNERS); do \
	  IFS=: read p t r <<< "$$c"; \
	  $(TCLSH) checks/comparator_restart.tcl -netlist build/extracted/comparator.spice -bias build/extracted/bias.spice \
	    -corner $$p -temp $$t -res $$r -vrefs 0.9 -outdir build/bench/restart_extracted_$${p}_$${t}_$$r -j $(J) || rc=1; \
	done; exit $$rc

# cs::size comparator's predictions (each stage's gm and gain, the delay,
# the supply current) against ngspice at tt 27 C, each within 30 %, on
# xschem's netlist and on signoff's extracted one.
# The delay is held against the json's schematic prediction on xschem's
# netlist and against its extracted one on signoff's.
PRED_JSON ?= build/size/comparator.json
check-predictions:
	signoff extract signoff/stage.toml comparator
	@rc=0; for n in netlist:schematic extracted:extracted; do \
	  $(TCLSH) checks/comparator_predictions.tcl -netlist build/$${n%%:*}/comparator.spice -json $(PRED_JSON) \
	    -sizing $(CMP_SIZE) -delay $${n##*:} -outdir build/bench/comparator_predictions_$${n##*:} -j $(J) || rc=1; \
	done; exit $$rc

# saturation margins and stage gains on xschem's netlist at tt 27 C
check-headroom:
	$(TCLSH) checks/comparator_headroom.tcl -netlist build/netlist/comparator.spice -sizing $(CMP_SIZE) \
	    -outdir build/bench/headroom_tt_27 -j $(J)

# start-up and slow supply sweep of the bias cell (design review R1 and R4,
# rows bias_startup and bias_no_zero) at each corner:temp of BIAS_CORNERS,
# on xschem's netlist of the bias that cs::size constgm sized (make views)
BIAS_CORNERS ?= tt:27 ss:125 ff:-40
check-bias:
	@rc=0; for c in $(BIAS_CORNERS); do \
	  $(TCLSH) checks/bias_startup.tcl -netlist build/netlist/bias.spice -sizing build/size/bias.size \
	    -corner $${c%%:*} -temp $${c##*:} -outdir build/bench/bias_schematic_$${c%%:*}_$${c##*:} -j $(J) || rc=1; \
	done; exit $$rc

# cs::size constgm's predicted bias current and gm of M1 against the
# .nodeset operating point of xschem's netlist at tt 27 C and ss_125_rclow
# (the greatest predicted current), each within 30 %
check-bias-predictions:
	$(TCLSH) checks/bias_predictions.tcl -netlist build/netlist/bias.spice -j $(J)

# the same on the netlist that signoff extracts from the bias layout
check-bias-extracted:
	signoff extract signoff/stage.toml bias
	@rc=0; for c in $(BIAS_CORNERS); do \
	  $(TCLSH) checks/bias_startup.tcl -netlist build/extracted/bias.spice -sizing build/size/bias.size \
	    -corner $${c%%:*} -temp $${c##*:} -outdir build/bench/bias_extracted_$${c%%:*}_$${c##*:} -j $(J) || rc=1; \
	done; exit $$rc

# a characterisation run, not part of `make test`: the comparator test and the
# headroom check on xschem's netlist at each process corner at -40, 27 and
# 125 C with the bias current x0.8, x1.0 and x1.65; tables in
# build/bench/corners/*.txt (docs/comparator.md quotes them)
CORNERS ?= tt ss ff sf fs
TEMPS ?= -40 27 125
comparator-corners:
	mkdir -p build/bench/corners
	for p in $(CORNERS); do for t in $(TEMPS); do for k in 0.8 1.0 1.65; do \
	  $(TCLSH) checks/comparator_test.tcl -netlist build/netlist/comparator.spice -sizing $(CMP_SIZE) -corner $$p -temp $$t -kx $$k \
	    -outdir build/bench/corners/test_$${p}_$${t}_$$k -j $(J) > build/bench/corners/test_$${p}_$${t}_$$k.txt 2>&1; \
	  echo "$$p $$t $$k: $$(tail -1 build/bench/corners/test_$${p}_$${t}_$$k.txt)"; \
	done; \
	  $(TCLSH) checks/comparator_headroom.tcl -netlist build/netlist/comparator.spice -sizing $(CMP_SIZE) -corner $$p -temp $$t \
	    -outdir build/bench/corners/headroom_$${p}_$${t} -j $(J) > build/bench/corners/headroom_$${p}_$${t}.txt 2>&1; \
	  echo "$$p $$t headroom: $$(tail -1 build/bench/corners/headroom_$${p}_$${t}.txt)"; \
	done; done

# a characterisation run, not part of `make test`: the comparator test, the
# enable check (build/bench/corners_extracted/enable_NAME.txt) and the
# restart check at VREF 0.9 V (restart_NAME.txt, as check-restart-extracted) on
# signoff's extracted comparator with VBN from signoff's extracted bias (the
# corner's own current, no kx) at each process corner at -40, 27 and 125 C
# with nominal resistors and at the specification's four rc corners
# (resistors at their skew; the MiM skew has no capacitor to act on here),
# VREF 0.74, 0.9 and 1.29 V; printouts in
# build/bench/corners_extracted/test_NAME.txt (NAME as the specification
# names the corner: tt_m40, ss_125_rclow), the ramp decks sorted by delay
# and cs::size comparator's corner predictions beside each corner's
# longest delay in build/bench/corners_extracted/summary.txt
# (tools/corners_table.tcl), and that longest delay with the sizing's
# digest in tests/cases/corners_extracted.tsv (committed: the suite holds
# the predictions against it, tests/corners_table.test)
RC_CORNERS ?= ss:125:low ss:125:high ff:-40:low ff:-40:high
comparator-corners-extracted:
	signoff extract signoff/stage.toml comparator
	signoff extract signoff/stage.toml bias
	mkdir -p build/bench/corners_extracted
	rm -f build/bench/corners_extracted/test_*.txt build/bench/corners_extracted/enable_*.txt build/bench/corners_extracted/restart_*.txt
	for c in $(foreach p,$(CORNERS),$(foreach t,$(TEMPS),$(p):$(t):nom)) $(RC_CORNERS); do \
	  IFS=: read p t r <<< "$$c"; n=$${p}_$${t/-/m}; [ $$r = nom ] || n=$${n}_rc$$r; \
	  $(TCLSH) checks/comparator_test.tcl -netlist build/extracted/comparator.spice -bias build/extracted/bias.spice \
	    -sizing $(CMP_SIZE) -corner $$p -temp $$t -res $$r -outdir build/bench/corners_extracted/test_$$n -j $(J) \
	    > build/bench/corners_extracted/test_$$n.txt 2>&1; \
	  echo "$$n: $$(tail -1 build/bench/corners_extracted/test_$$n.txt)"; \
	  $(TCLSH) checks/comparator_enable.tcl -netlist build/extracted/comparator.spice -bias build/extracted/bias.spice \
	    -corner $$p -temp $$t -res $$r -outdir build/bench/corners_extracted/enable_$$n -j $(J) \
	    > build/bench/corners_extracted/enable_$$n.txt 2>&1; \
	  echo "$$n enable: $$(tail -1 build/bench/corners_extracted/enable_$$n.txt)"; \
	  $(TCLSH) checks/comparator_restart.tcl -netlist build/extracted/comparator.spice -bias build/extracted/bias.spice \
	    -corner $$p -temp $$t -res $$r -vrefs 0.9 -outdir build/bench/corners_extracted/restart_$$n -j $(J) \
	    > build/bench/corners_extracted/restart_$$n.txt 2>&1; \
	  echo "$$n restart: $$(tail -1 build/bench/corners_extracted/restart_$$n.txt)"; \
	done
	$(TCLSH) tools/corners_table.tcl -json build/size/comparator.json -record tests/cases/corners_extracted.tsv \
	  -sizing build/size/comparator.size build/bench/corners_extracted > build/bench/corners_extracted/summary.txt
	cat build/bench/corners_extracted/summary.txt

# a benchmark, not part of `make test`: cs::char's full call (nfet_01v8 and
# pfet_01v8, 4 L, 5 corners, 3 temperatures) with -split corner, temp and L
# one after another at -j J; tables in build/bench_char/SPLIT, the table of
# times in build/bench_char/report.md (docs/performance.md quotes it)
bench-char:
	$(TCLSH) tools/bench_char.tcl -j $(J) -out build/bench_char

# docs/char_tt27.png: gm/ID and gm/gds against I_D/W of nfet_01v8 and
# pfet_01v8 at tt, 27 C, V_DS 0.9 V, V_SB 0 V, one line per L; the tables
# in build/char are made first with cs::char (-corners tt -temps 27) when
# missing
plot-char:
	$(TCLSH) tools/plot_char.tcl -dir build/char -make 1 -j $(J)

signoff:
	signoff run signoff/stage.toml

pending:
	@echo "== signoff/pending: unmet figures and unbuilt parts =="
	@cat signoff/pending

test: views check check-comparator check-comparator-extracted check-enable-mc check-predictions check-headroom check-bias check-bias-predictions check-bias-extracted signoff pending

# the only place that names the shared lock
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

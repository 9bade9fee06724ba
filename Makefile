# meegap make targets
CONFIG  ?= signoff/meegap.toml
CORNER  ?= slow
SEED    ?= 1
PYTHON  ?= python3
SIM      = signoff sim $(CONFIG)
EXTRACTED = build/extracted/mg_core_selft0.spice

.PHONY: typ test pytest signoff corners mc amp plots model datasheet clean

# The main job: the whole reference at 27 C and 1.2 V, tt, in both ranges: VREF, supply
# current, loop gain and phase margin.
typ: $(EXTRACTED)
	$(SIM) idd --corner tt
	$(SIM) loop --corner tt --at rsel=0,1 --at temp=27 --at vdd=1.2

# The test command of the README: the measurement code's tests, then signoff run on every
# configuration in signoff/ (its last line is the verdict).
test: pytest signoff

pytest:
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests; status=$$?; \
	  echo "== pytest took $$(( $$(date +%s) - start )) s"; exit $$status

# The configurations run side by side (the core's DRC is single-threaded), each into its own log
# and with its own temp folder (the KLayout runs of the two must not share one, see DRAW below),
# printed in turn; any verdict that fails fails the target.
signoff: $(EXTRACTED)
	@mkdir -p build/logs; jobs=""; start=$$(date +%s); \
	for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  log=build/logs/$$(basename $$c .toml).log; \
	  (export TMPDIR=$$(mktemp -d); signoff run $$c > $$log 2>&1; code=$$?; rm -rf $$TMPDIR; \
	   echo "== signoff run $$c took $$(( $$(date +%s) - start )) s" >> $$log; exit $$code) & \
	  jobs="$$jobs $$!:$$c:$$log"; \
	done; \
	status=0; for job in $$jobs; do \
	  pid=$${job%%:*}; rest=$${job#*:}; \
	  wait $$pid || status=1; \
	  echo "== signoff run $${rest%%:*}"; cat $${rest#*:}; \
	done; exit $$status

# The blocks' own benches, and the whole reference's tempco, line, PSRR, loop and model row, at one
# of the five corners of char/corners.toml (tt, slow, fast, slow_mos, fast_mos), over -40..125 C
# and 1.08..1.32 V, on the schematics.
# The table is printed even when a row is missed; the exit status is signoff's.
CHAR = build/char

corners:
	@signoff sim char/corners.toml amp bias startup core_tc tempco line psrr loop model headroom --corner $(CORNER) --samples 0 \
	  -j 4 --out $(CHAR)/corners/$(CORNER); status=$$?; \
	  cat $(CHAR)/corners/$(CORNER)/spec/table.md; exit $$status

# The reference's tempco at 1.2 V with the MOS and passive corners swapped one at a time
# (char/swaps.toml), on the schematics. The table is printed even when a row is missed.
SWAPS = tt,tt_mos_ss,tt_mos_ff,tt_passives_of_fast,fast,slow_mos,tt_passives_of_slow,slow,fast_mos,tt_res_wcs,tt_hbt_bcs

.PHONY: swaps
swaps:
	@signoff sim char/swaps.toml core_tc --corner $(SWAPS) --samples 0 -j 4 --out $(CHAR)/swaps; status=$$?; \
	  cat $(CHAR)/swaps/spec/table.md; exit $$status

# The mismatch budget of VREF at slow and tt, 1.08 V, both ranges, on the schematics: every device
# one sigma off, one at a time, at -40, 27 and 125 C (char/corners.toml, meegap/budget.py). One
# table of the groups' terms a run; the tables are printed even when a run fails.
BUDGET_JOBS ?= 4

.PHONY: budget
budget:
	@signoff sim char/corners.toml budget --corner slow,tt --samples 0 --at vdd=1.08 --at rsel=0,1 -j $(BUDGET_JOBS) \
	  --out $(CHAR)/budget; status=$$?; \
	  for table in $(CHAR)/budget/spec/budget/*/budget.md; do echo "== $$table"; cat $$table; done; exit $$status

# The accuracy row's 40 mismatch samples (slow, -40 C, at 1.08 V and 1.0 V) and the power-up of
# 40 samples at slow_mos, both ranges, and the tempco and line of 40 samples at tt, 1.08 V
# (char/mc.toml), all on the extracted core; another draw for each SEED. One table of spreads and
# worst cases, and one of the power-ups: how many regulate, and the longest settling. Every
# sample's figures are written to doc/mc_seed$(SEED).csv. We commit that file because CI does not
# run these samples and the datasheet reads their tempco and accuracy spread from it.
mc: $(EXTRACTED)
	@$(SIM) accuracy --samples 40 --seed $(SEED) --at vdd=1.08,1.0 --at rsel=0,1 -j 8 --out $(CHAR)/mc/accuracy; first=$$?; \
	  signoff sim char/mc.toml accuracy --corner slow_mos --samples 40 --seed $(SEED) --at vdd=1.08,1.0 --at rsel=0,1 -j 8 \
	    --out $(CHAR)/mc/slow_mos; second=$$?; \
	  signoff sim char/mc.toml mc_tempco mc_line --corner tt --samples 40 --seed $(SEED) -j 8 \
	    --out $(CHAR)/mc/tempco_line; third=$$?; \
	  $(PYTHON) -m meegap.mc $(CHAR)/mc/accuracy $(CHAR)/mc/tempco_line --start $(CHAR)/mc/slow_mos \
	    --seed $(SEED) --csv doc/mc_seed$(SEED).csv || exit 1; \
	  [ $$first -eq 0 ] && [ $$second -eq 0 ] && [ $$third -eq 0 ]

# Start-up at tt, slow and fast with 1 us and 1 ms ramps, and a 10 us ramp that pauses for
# 20 us at 0.8 V: settling, end state and overshoot of each run, in one table.
.PHONY: startup-ramps
startup-ramps: $(EXTRACTED)
	@$(SIM) startup --corner tt,slow,fast --at ramp_us=1,1000 -j 4 --out $(CHAR)/ramps/ramp; first=$$?; \
	  $(SIM) startup --corner tt,slow,fast --at pause_v=0.8 --at pause_us=20 -j 4 --out $(CHAR)/ramps/pause; second=$$?; \
	  $(PYTHON) -m meegap.ramps $(CHAR)/ramps/ramp $(CHAR)/ramps/pause || exit 1; \
	  [ $$first -eq 0 ] && [ $$second -eq 0 ]

# The amplifier's own bench at one corner.
amp: $(EXTRACTED)
	$(SIM) amp --corner $(CORNER)

# The datasheet's curves (doc/*.png) from the last `signoff run signoff/meegap.toml`.
plots:
	$(PYTHON) -m meegap.plots build/signoff/meegap/spec doc

# The Verilog-A model at one corner: the model bench in both ranges (block simulations, fit,
# model against the transistors), then model/meegap_$(CORNER).mod with the dense sweeps' figures
# (1 C steps; 10 mV supply steps at -40, 27 and 125 C). The card is written when row model is met
# in both ranges; row model_card judges the card being replaced, so its verdict is printed and
# not waited for here.
MODEL = build/model/$(CORNER)

model: $(EXTRACTED)
	@mkdir -p build/model; $(SIM) model --corner $(CORNER) --at rsel=0,1 -j 2 --out $(MODEL) | tee $(MODEL).log; \
	  grep -q '^row model, met' $(MODEL).log || { echo "make model: row model is not met at $(CORNER); no card written" >&2; exit 1; }
	$(PYTHON) -m meegap.model card $(MODEL)/spec/model $(CORNER) model/meegap_$(CORNER).mod -j 4

# The datasheet (doc/datasheet.md, doc/datasheet_*.png) from the last runs of signoff/meegap.toml
# and signoff/mg_core.toml, the model cards and the committed mismatch samples (doc/mc_seed*.csv);
# it fails when the runs' inputs differ from HEAD.
datasheet:
	$(PYTHON) -m meegap.datasheet

clean:
	rm -rf build

# The drawn core: GDS and picture from the layout script, its DRC and LVS, and every bench of
# CONFIG at CORNER on the extracted core.
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

# The kit's PCell library writes its preprocessed modules into the temp folder under fixed names
# and deletes them after loading, so two KLayout runs that start together break each other: each
# run of the layout script gets a temp folder of its own.
DRAW = tmp=$$(mktemp -d) && TMPDIR=$$tmp klayout -zz -r layout/mg_core.py; status=$$?; rm -rf $$tmp; exit $$status

.PHONY: layout lvs pex

layout:
	@$(DRAW)

lvs: layout
	signoff run signoff/mg_core.toml --only drc,lvs

# Magic writes the npn13G2 without selft, and the kit's default self-heating network stalls the
# solver on the dummies, which carry no current. The netlist that the configurations name gets
# selft=0 on every npn13G2, as in the schematic, and leaves out the 64 dummy npn13G2 whose four
# terminals all sit on VSS: they carry nothing and cost CI time. The extraction runs with that
# name emptied, because signoff extract refuses a configuration whose named netlist does not
# exist yet.
$(EXTRACTED): build/gds/mg_core.gds spice/mg_core.spice
	signoff extract -D selft0= signoff/mg_core.toml mg_core
	sed -E -e '/^X[^ ]* VSS VSS VSS VSS npn13g2( |$$)/Id' \
	  -e '/^X.* npn13g2( |$$)/I{/selft=/!s/$$/ selft=0/}' build/extracted/mg_core.spice > $@

build/gds/mg_core.gds: layout/mg_core.py
	@$(DRAW)

pex: $(EXTRACTED)
	$(SIM) idd tempco line psrr loop startup --corner $(CORNER) --out build/pex/$(CORNER)

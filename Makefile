# meegap: make targets. Every simulation goes through `signoff` (a tool the project needs);
# only its SIGNOFF PASS is a sign-off.
CONFIG  ?= signoff/meegap.toml
CORNER  ?= slow
SEED    ?= 1
PYTHON  ?= python3
SIM      = signoff sim $(CONFIG)

.PHONY: typ test pytest signoff corners mc amp plots clean

# The main job: the whole reference at 27 C and 1.2 V, tt, in both ranges: VREF, supply
# current, loop gain and phase margin.
typ:
	$(SIM) idd --corner tt
	$(SIM) loop --corner tt --at rsel=0,1 --at temp=27 --at vdd=1.2

# The test command of the README: the measurement code's tests, then signoff run on every
# configuration in signoff/ (its last line is the verdict).
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; \
	done

# Every bench at one corner (CORNER=tt|slow|fast), over each row's supply and temperature.
corners:
	$(SIM) idd tempco line psrr loop startup --corner $(CORNER)

# 40 mismatch samples of the accuracy row at its corner (slow, 1.08 V, -40 C), another draw
# for each SEED.
mc:
	$(SIM) accuracy --samples 40 --seed $(SEED)

# The amplifier's own bench at one corner.
amp:
	$(SIM) amp --corner $(CORNER)

# The datasheet's curves (doc/*.png) from the last `signoff run signoff/meegap.toml`.
plots:
	$(PYTHON) -m meegap.plots build/signoff/meegap/spec doc

clean:
	rm -rf build

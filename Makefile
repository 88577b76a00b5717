# Litvane: receive VGA on IHP SG13G2
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIG := signoff/litvane.toml
CORNERS := tt ss_cold ss_hot ff_cold
CROSSED := ss_0c_3v6_wcs sf_0c_3v6_wcs fs_0c_3v6_wcs ff_0c_3v6_wcs ff_0c_3v0_wcs ff_85c_3v6_wcs ss_85c_3v0_bcs
MAIN_BENCHES := gain ac thd noise power load_dc startup function
DESIGN_BENCHES := vi_dc load_thd code_change atten_dc atten_edges
RESULTS := doc/results
DRAWN := litvane_vi litvane_atten litvane_atten_drive litvane_sum litvane_load litvane_sf litvane_bias

MODEL_CORNER ?= tt

# mismatch runs: make mc CORNER=ss VDD=3.0 TEMP=85 N=20
CORNER ?= ss
N ?= 20
BASE_tt := tt
BASE_ss := ss_hot
BASE_ff := ff_cold
AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: deps sim corners mc mc-lowv design margins crossings check test layout model pam5 datasheet clean

# Python packages the post scripts and tests import
deps:
	@python3 -m pip install --quiet --disable-pip-version-check numpy pytest gdstk matplotlib

# the main benches side by side, one ngspice thread each
sim: deps layout
	$(SIGNOFF) sim $(CONFIG) $(MAIN_BENCHES) --corner tt --samples 0 -j $(JOBS) | grep -v '^Not a sign-off'

corners:
	@for corner in $(CORNERS); do for bench in $(MAIN_BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 | grep -v '^Not a sign-off' || exit 1; \
	done; done
	@for corner in $(CROSSED); do for bench in gain ac thd; do \
	  $(SIGNOFF) sim signoff/litvane_crossed.toml $$bench --corner $$corner --samples 0 | grep -v '^Not a sign-off' || exit 1; \
	done; done

mc:
	$(SIGNOFF) sim $(CONFIG) mc --corner $(BASE_$(CORNER)) --samples $(N) $(AT) --out build/mc-$(CORNER)

mc-lowv: N = 200
mc-lowv:
	@mkdir -p $(RESULTS)
	$(SIGNOFF) sim $(CONFIG) mc --corner ss_hot --samples $(N) --out build/mc-lowv | tee $(RESULTS)/mc_lowv.log
	python3 tools/mc_record.py build/mc-lowv > $(RESULTS)/mc_lowv.csv

# on the schematic: atten_dc, vi_dc and margins probe devices by name, which extraction renumbers
design:
	@for bench in $(DESIGN_BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --schematic | grep -v '^Not a sign-off' || exit 1; \
	done

margins:
	@mkdir -p $(RESULTS)
	@for corner in ss_cold ss_hot; do \
	  $(SIGNOFF) sim $(CONFIG) margins --corner $$corner --schematic --out build/margins-$$corner > /dev/null || exit 1; \
	  cp build/margins-$$corner/spec/margins/$$corner/margins.txt $(RESULTS)/margins_$$corner.txt; \
	done
	@for corner in ff_85c_3v6_wcs ss_85c_3v0_bcs; do \
	  $(SIGNOFF) sim sweeps/crossings.toml margins --corner $$corner --schematic --out build/margins-$$corner > /dev/null || exit 1; \
	  cp build/margins-$$corner/spec/margins/$$corner/margins.txt $(RESULTS)/margins_$$corner.txt; \
	done

# every corner crossing of sweeps/crossings.toml on the schematic, recorded with its misses
crossings:
	@mkdir -p $(RESULTS)
	python3 tools/crossings.py op gain margins thd noise ac --out build/crossings > $(RESULTS)/crossings.md

check test: deps layout
	python3 -m pytest -q tests
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  TIMEFORMAT="CPU of $$config: %U s user, %S s system, %R s wall"; \
	  time $(SIGNOFF) run $$config || exit 1; \
	done
	@python3 tools/run_times.py build/signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# drawn cells: V/I, attenuator, line drivers, summing stage, load, followers and bias. Each cell's own configuration has Magic
# extract it, and the whole amplifier's configurations simulate that netlist with each device's fingers merged.
layout:
	python3 layout/core.py
	@for cell in $(DRAWN); do \
	  $(SIGNOFF) extract signoff/$$cell.toml $$cell --to build/extracted/magic > /dev/null || exit 1; \
	  python3 tools/merge_fingers.py build/extracted/magic/$$cell.spice build/extracted/$$cell.spice || exit 1; \
	done

# behavioural model fitted at one corner: make model MODEL_CORNER=ss_hot
model: deps layout
	@mkdir -p build/model
	$(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNER) --out build/model/$(MODEL_CORNER) | grep -v '^Not a sign-off'
	cp build/model/$(MODEL_CORNER)/spec/model/$(MODEL_CORNER)/model.json build/model/$(MODEL_CORNER).json

# the model's PAM-5 record against gain code, echo level and coefficient bits, kept in doc/results
pam5: model
	@mkdir -p $(RESULTS)
	OMP_NUM_THREADS=1 python3 -m litvane.pam5 sweep --model build/model/$(MODEL_CORNER).json --out $(RESULTS)/pam5_$(MODEL_CORNER)

# datasheet runs side by side, then doc/datasheet.md and its curves
datasheet: deps layout
	python3 tools/datasheet.py

clean:
	rm -rf build

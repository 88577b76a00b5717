# Litvane: receive VGA on IHP SG13G2
SIGNOFF ?= signoff
CONFIG := signoff/litvane.toml
CORNERS := tt ss_cold ss_hot ff_cold
MAIN_BENCHES := gain ac thd noise power load_dc startup function
DESIGN_BENCHES := vi_dc load_thd code_change atten_dc atten_edges
RESULTS := doc/results

# mismatch runs: make mc CORNER=ss VDD=3.0 TEMP=85 N=20
CORNER ?= ss
N ?= 20
BASE_tt := tt
BASE_ss := ss_hot
BASE_ff := ff_cold
AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: deps sim corners mc mc-lowv design margins check test layout model pam5 datasheet clean

# Python packages the post scripts and tests import
deps:
	@python3 -m pip install --quiet --disable-pip-version-check numpy pytest

sim: deps
	@for bench in $(MAIN_BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 | grep -v '^Not a sign-off' || exit 1; \
	done

corners:
	@for corner in $(CORNERS); do for bench in $(MAIN_BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 | grep -v '^Not a sign-off' || exit 1; \
	done; done
	@for corner in ff_hot_3v0 ff_hot_3v6; do for bench in gain thd; do \
	  $(SIGNOFF) sim signoff/litvane_ffhot.toml $$bench --corner $$corner | grep -v '^Not a sign-off' || exit 1; \
	done; done

mc:
	$(SIGNOFF) sim $(CONFIG) mc --corner $(BASE_$(CORNER)) --samples $(N) $(AT) --out build/mc-$(CORNER)

mc-lowv: N = 200
mc-lowv:
	@mkdir -p $(RESULTS)
	$(SIGNOFF) sim $(CONFIG) mc --corner ss_hot --samples $(N) --out build/mc-lowv | tee $(RESULTS)/mc_lowv.log
	python3 tools/mc_record.py build/mc-lowv > $(RESULTS)/mc_lowv.csv

design:
	@for bench in $(DESIGN_BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt | grep -v '^Not a sign-off' || exit 1; \
	done

margins:
	@mkdir -p $(RESULTS)
	@for corner in ss_cold ss_hot; do \
	  $(SIGNOFF) sim $(CONFIG) margins --corner $$corner --out build/margins-$$corner > /dev/null || exit 1; \
	  cp build/margins-$$corner/spec/margins/$$corner/margins.txt $(RESULTS)/margins_$$corner.txt; \
	done
	$(SIGNOFF) sim signoff/litvane_ffhot.toml margins --corner ff_hot_3v0 --out build/margins-ff_hot_3v0 > /dev/null
	cp build/margins-ff_hot_3v0/spec/margins/ff_hot_3v0/margins.txt $(RESULTS)/margins_ff_hot_3v0.txt

check test: deps
	python3 -m pytest -q tests
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

layout model pam5 datasheet:
	@echo "make $@: not built yet; it stands in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build

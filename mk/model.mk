MODEL_BUILD := build/model

.PHONY: model model-corners model-sweeps

model: $(MODEL_BUILD)/qtank.osdi

$(MODEL_BUILD)/qtank.osdi: model/qtank.va
	mkdir -p $(MODEL_BUILD)
	openvaf $< -o $@

# the model bench at the five corners, for the datasheet; not part of CI
model-corners: build
	signoff sim $(CONFIG) model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/model-corners

# gain against code and supply from the model at tt, data in build/model-sweeps and
# plots in doc/figures; not part of CI
model-sweeps: build
	rm -rf build/model-sweeps
	signoff sim $(CONFIG) model --corner tt --out build/model-sweeps/bench
	$(PYTHON) model/plot_sweeps.py build/model-sweeps/bench/spec/model/tt build/model-sweeps doc/figures

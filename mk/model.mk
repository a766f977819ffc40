MODEL_DIR := build/model

.PHONY: model-params model-records

# nominal parameters of the model, from the unit counts with an ideal OTA
model-params:
	tclsh tools/model_nominal.tcl

# long records on the model with the parameters of an rnm run at CORNER, recorded in doc/tables
model-records: logic layout
	$(SIGNOFF) sim $(CONFIG) rnm --corner $(CORNER) --samples 0 -j 1 --out build/sim_rnm_$(CORNER) \
	    || { echo "model-records: the rnm run at $(CORNER) failed"; exit 1; }
	tclsh tools/model_records.tcl $(CORNER) build/sim_rnm_$(CORNER)/spec/rnm/$(CORNER)/model.params \
	    "the rnm bench at $(CORNER) (signoff sim --samples 0, extracted core and ota, windows from the clkgen bench, commit $$(git rev-parse --short HEAD))"

model/parameters.sv
rtl/sequencer.sv
model/sampler.sv
model/ota.sv
model/comparator.sv
model/ladder.sv
model/azurite_model.sv
model/model_tb.sv

* model/mim: the MIM monitor alone, as production reads it (benches/inc/trim.spice: one cap_mim_m3_1
* unit, a short AC run, the fixed table). Part of the model bench (mirrortank.model): its printed
* trim_code is the code that the model is characterised and run at, and that the model's decks
* (model/cell, the pa deck) read again from their own monitors. No other device.
.include $ROOT/benches/inc/trim.spice
.end

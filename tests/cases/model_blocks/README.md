# Stored block runs of the model bench

These files are generated. They are the block runs that `signoff sim signoff/kawa_tally.toml model --corner typical` wrote in its run folder, `model_ac.raw`, `model_step.raw` and `model_quantizer.raw` compressed with `gzip -9 -n`, and `blocks_ac.log` as written. The tests read them in place of a simulation. Make them again after any change to a block or to a deck under `benches/model/`.

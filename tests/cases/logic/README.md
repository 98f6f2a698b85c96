tt.txt, ss_hot.txt and ff_cold.txt are generated files: the loop model's parameters that benches/model/run writes into its run folder as model_parameters.txt (`signoff sim signoff/bietap.toml model --corner CORNER`, or the agreement bench, which writes the same file), copied here for the logic bench. Rerun that command and copy the file again after a change to a block or to the parameter format.

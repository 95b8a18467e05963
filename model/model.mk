# the model's benches at typical; CI runs them at every corner through signoff run
model: all
	signoff sim signoff/skycalbias.toml model --corner tt

track-model: all
	signoff sim signoff/skycalbias.toml track_model --corner tt

agreement: all
	signoff sim signoff/skycalbias.toml agreement --corner tt

.PHONY: model track-model agreement

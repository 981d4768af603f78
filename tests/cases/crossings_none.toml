include = "signoff/quaspad.toml"

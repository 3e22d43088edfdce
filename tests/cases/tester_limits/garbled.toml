this is not = = toml

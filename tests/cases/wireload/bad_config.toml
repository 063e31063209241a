include = "tests/cases/wireload/limits.toml"
this line is not toml

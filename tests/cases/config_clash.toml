include = "tests/cases/config_limits.toml"
kind = "cells"

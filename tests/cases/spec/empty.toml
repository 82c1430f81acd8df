# ------------------------------------------------------------------------------
# empty.toml : file with no keys
# ------------------------------------------------------------------------------


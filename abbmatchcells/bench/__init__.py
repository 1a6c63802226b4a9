# Benches run by the project's own scripts

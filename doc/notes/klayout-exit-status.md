# Layout scripts that fail without an error

A layout script that ended with `sys.exit("message")` under `klayout -zz -r` printed nothing, wrote no GDS and returned exit status 0, so make carried on as if the cell had been built. KLayout's script runner swallows SystemExit. The layout scripts raise RuntimeError instead, which KLayout reports with exit status 1.

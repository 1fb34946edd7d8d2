# Gated block flow settings; the rows, taps and straps come from the plan of python -m ogee.floorplan

# die margin around the core, in sites across and rows up
set margin_sites 22
set margin_rows 3

# layers and seed
set signal_layers met1-met4
set seed 42

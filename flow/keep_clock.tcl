# The controller's clock root stays as the RTL placed it
set_dont_touch [get_cells clock_root]

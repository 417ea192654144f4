#!/bin/sh
# The buffer's devices are xcb.xq* in a schematic and xcb_xq* once the core is extracted, since an extracted
# netlist is flat. The deck sources the answer as the variable cb.
if grep -qis '^xcb_xqipa ' cells.spice; then
    path=xcb_
else
    path=xcb.
fi
printf '*ng_script\nset cb = %s\n' "$path" > cbpath.ngs

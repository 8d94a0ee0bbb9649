# dco_ctrl harness: kit cell not found by signoff

With `schematic = "cells/{cell}.spice"` under [library], listing sg13g2_buf_1 in the cells made signoff stop with "there is no file cells/sg13g2_buf_1.spice", because the library pattern is applied to kit cells too. Without a schematic key signoff takes the cell from the kit, but the project's configuration needs the key for its own cells. The fix is a [[cell]] entry for the kit cell that points at the kit's netlist:

```toml
[[cell]]
name = "sg13g2_buf_1"
schematic = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
```

signoff then copies only that subcircuit into the run's cells.spice.

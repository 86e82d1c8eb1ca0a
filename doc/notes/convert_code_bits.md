# Reading the code bits

The `convert` bench failed at tt on its 0.20 V conversion with "code bit 0 not read", although the code had strobed. The deck reads each code bit with a `find` measure whose vector starts at -1, and took any value below 0 as a measure that did not run. The low bit read -2.3e-7 V, because the bridges refer to `dvss`, which returns to ground through 1 Ohm, and so sits a fraction of a microvolt off ground. Earlier runs had read a value just above 0 by chance.

A bit now counts as unread only below -0.5 V, as in `ctrl_cosim`. With that change the same run (`signoff sim signoff/poiram.toml convert --corner tt`, extracted ramp core) converted 0.20, 0.30 and 0.55 V to 0, 34 and 205.

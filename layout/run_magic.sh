#!/bin/sh
# Run one layout generator in batch Magic
exec magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$@"

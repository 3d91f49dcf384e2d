* inlined by benchdeck::make, with $ROOT made the project's folder
Vx x 0 1

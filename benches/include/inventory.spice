* devices by type, which the CPU report weighs each iteration by
inventory

* ------------------------------------------------------------------------------
* empty_cells.spice       no leaf cells, for the behavioural cases
* ------------------------------------------------------------------------------

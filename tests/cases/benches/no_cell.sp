* ------------------------------------------------------------------------
* no_cell.sp
* Stand-in file that defines no cell
* ------------------------------------------------------------------------

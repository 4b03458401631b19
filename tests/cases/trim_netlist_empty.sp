* The placeholder circuit needs no project cells.

* Sizing table with comments only


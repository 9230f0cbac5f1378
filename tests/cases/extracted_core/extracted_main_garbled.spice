Error: no layout of azamp_main was found
extraction stopped after 0 cells

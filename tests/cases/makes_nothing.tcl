# A recipe that runs cleanly and writes no layout
set nothing {}

set nothing {}

"""meiri-quadlock bench helpers: corners, run folders and ngspice runs."""

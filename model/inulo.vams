// Shared functions of the regulator's modules

// smooth switch state, 0 to 1 as the control passes half the supply
analog function real switched;
  input control, supply;
  real control, supply;
  begin
    switched = 0.5*(1 + tanh((control - 0.5*supply)/0.05));
  end
endfunction

// smooth max(x, 0) with a knee of width w
analog function real softplus;
  input x, w;
  real x, w;
  begin
    if (x > 0)
      softplus = x + w*ln(1 + exp(-x/w));
    else
      softplus = w*ln(1 + exp(x/w));
  end
endfunction

// {{NOTE}}
primitive {{NAME}} ({{OUT}}, {{INPUTS}});
  output {{OUT}};
  reg {{OUT}};
  input {{INPUTS}};
  table
  // {{HEAD}}
{{ROWS}}
  endtable
endprimitive

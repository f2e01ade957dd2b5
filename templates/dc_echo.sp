echo RESULT v{{M}}_{{PIN}}_a $&v({{PIN}}_a)
echo RESULT v{{M}}_{{PIN}}_b $&v({{PIN}}_b)

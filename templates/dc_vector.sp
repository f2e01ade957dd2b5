* vector {{M}}
{{ALTERS}}op
{{ECHOS}}
